numpix speed
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param qhit=1200 thit=1u
.save v(hit) v(vdd)

.control
tran 0.1n 2u
* delay from the middle of the charge step to hit at half supply
meas tran supply avg v(vdd) from=0.5u to=0.9u
let half = 0.5 * supply
meas tran t_hit when v(hit)=$&half rise=1
let delay_ns = (t_hit - 1u - 1.5n) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
