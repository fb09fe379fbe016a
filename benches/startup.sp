numpix start-up
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/powerup.spice
.save v(hit) v(vdd) v(xcore.outa) v(xcore.xgain2.x) v(xcore.vbp) v(xcore.vbn)

.control
* working point with the supply on
let outa_final = 0
let x_final = 0
let vbp_final = 0
let vbn_final = 0
op
let outa_final = v(xcore.outa)
echo "outa_op_v = $&outa_final"
let x_final = v(xcore.xgain2.x)
let vbp_final = v(xcore.vbp)
let vbn_final = v(xcore.vbn)

* ramp from 0 V and run well past the 1 ms limit
alterparam ramp_on = 0
reset
tran 50n 2.5m uic
let upper = outa_final + 5e-3
let lower = outa_final - 5e-3
meas tran end_level avg v(xcore.outa) from=2.45m to=2.5m
meas tran hit_end max v(hit) from=2.45m to=2.5m
meas tran supply avg v(vdd) from=2.45m to=2.5m
let settle_us = 1e6
let half = 0.5 * supply
if abs(end_level - outa_final) lt 5e-3
  if hit_end lt half
    let settle_us = 0
    meas tran outa_low min v(xcore.outa) from=10u to=2.5m
    meas tran outa_high max v(xcore.outa) from=10u to=2.5m
    if outa_high gt upper
      meas tran t_upper when v(xcore.outa)=upper fall=last
      let settle_us = t_upper * 1e6
    end
    if outa_low lt lower
      meas tran t_lower when v(xcore.outa)=lower rise=last
      if t_lower * 1e6 gt settle_us
        let settle_us = t_lower * 1e6
      end
    end
  end
end
let outa_end_offset_mv = 1000 * (end_level - outa_final)
echo "outa_end_offset_mv = $&outa_end_offset_mv"
echo "hit_end_v = $&hit_end"
echo "settle_us = $&settle_us"

* stage-2 coupling node and the filtered bias lines: last time each is 5 mV off its working point
let late = abs(v(xcore.xgain2.x) - x_final) gt 5e-3
let x_settle_us = 1e6 * vecmax(time * late)
let x_end_offset_mv = 1000 * (v(xcore.xgain2.x)[length(time) - 1] - x_final)
echo "x_settle_us = $&x_settle_us"
echo "x_end_offset_mv = $&x_end_offset_mv"
let late = abs(v(xcore.vbp) - vbp_final) gt 5e-3
let vbp_settle_us = 1e6 * vecmax(time * late)
let vbp_end_offset_mv = 1000 * (v(xcore.vbp)[length(time) - 1] - vbp_final)
echo "vbp_settle_us = $&vbp_settle_us"
echo "vbp_end_offset_mv = $&vbp_end_offset_mv"
let late = abs(v(xcore.vbn) - vbn_final) gt 5e-3
let vbn_settle_us = 1e6 * vecmax(time * late)
let vbn_end_offset_mv = 1000 * (v(xcore.vbn)[length(time) - 1] - vbn_final)
echo "vbn_settle_us = $&vbn_settle_us"
echo "vbn_end_offset_mv = $&vbn_end_offset_mv"
.endc
.end
