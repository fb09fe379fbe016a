numpix speed
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/powerup.spice
.param qhit=1200 thit=800u nqs=1
.save v(hit) v(vdd) v(xcore.outa)

.control
* start from a 0 V supply ramp, with the non-quasi-static model on the long devices
* The transient must not start from the operating point: that point leaves the
* non-quasi-static channel charge empty, and the first step draws milliamps.
tran 20n 801u uic

* front end settled and silent before the hit
meas tran supply avg v(vdd) from=790u to=799u
let half = 0.5 * supply
meas tran hit_before max v(hit) from=700u to=799u
meas tran outa_early find v(xcore.outa) at=700u
meas tran outa_late find v(xcore.outa) at=799u
let outa_drift_mv = 1000 * (outa_late - outa_early)
echo "outa_drift_mv = $&outa_drift_mv"

* delay from the middle of the charge step to hit at half supply
let delay_ns = 1e6
if hit_before lt half
  if abs(outa_drift_mv) lt 2
    meas tran t_hit when v(hit)=$&half rise=1 from=799u
    let delay_ns = (t_hit - 800u - 1.5n) * 1e9
  end
end
echo "delay_ns = $&delay_ns"
.endc
.end
