numpix recovery
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.include benches/replicas.spice
.param qhit=2000 thit=5u ireset_pa=10
.save v(hit) v(vdd) v(xcore.outa) v(xcore.xgain2.x)

* second hit 200 us after the first, for the stage-2 restorer
ihit2 in 0 pulse(0 {qhit*1.602e-19/2n} 205u 1n 1n 1n 1)

.control
op
let ireset_meas_pa = 1e12 * @n.xreset_m6.nsg13_lv_pmos[ids]
echo "ireset_meas_pa = $&ireset_meas_pa"

tran 20n 400u
meas tran base avg v(xcore.outa) from=1u to=4.9u
meas tran peak max v(xcore.outa) from=5u to=200u
let band = 0.05 * (peak - base)
let upper = base + band
let lower = base - band

* last exit from the band before the second hit, above and below
meas tran t_upper when v(xcore.outa)=upper fall=last from=5u to=200u
let settle_us = (t_upper - 5u) * 1e6
meas tran low_point min v(xcore.outa) from=$&t_upper to=200u
if low_point lt lower
  meas tran t_lower when v(xcore.outa)=lower rise=last from=5u to=200u
  let settle_us = (t_lower - 5u) * 1e6
end
meas tran end_level avg v(xcore.outa) from=195u to=200u
if abs(end_level - base) gt band
  let settle_us = 1e6
end
echo "settle_us = $&settle_us"

* time over threshold of both hits
meas tran supply avg v(vdd) from=1u to=4.9u
let half = 0.5 * supply
meas tran t_on when v(hit)=$&half rise=1
meas tran t_off when v(hit)=$&half fall=1
let tot_us = (t_off - t_on) * 1e6
echo "tot_us = $&tot_us"
meas tran t_on2 when v(hit)=$&half rise=2
meas tran t_off2 when v(hit)=$&half fall=2
let tot2_us = (t_off2 - t_on2) * 1e6
echo "tot2_us = $&tot2_us"

* stage-2 coupling node back at its rest level after both hits
meas tran x_rest avg v(xcore.xgain2.x) from=1u to=4.9u
meas tran x_end avg v(xcore.xgain2.x) from=395u to=400u
let x_shift_mv = 1000 * abs(x_end - x_rest)
echo "x_shift_mv = $&x_shift_mv"
.endc
.end
