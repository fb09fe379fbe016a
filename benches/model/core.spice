* numpix model bench: whole core, one hit
.include benches/sensor.spice
.include frame.spice
.include replicas.spice
.param qhit=1200 thit=2u
* long enough for the hit to be discharged at 8 pA
.csparam tstop={thit+qhit*20n+20u}
.save v(hit) v(vdd)

.control
op
let ireset_core_pa = 1e12 * @n.xreset_m6.nsg13_lv_pmos[ids]
echo "ireset_core_pa = $&ireset_core_pa"

tran 5n $&tstop 0 20n
meas tran supply avg v(vdd) from=0.5u to=1.9u
let half = 0.5 * supply
meas tran t_on when v(hit)=$&half rise=1
meas tran t_off when v(hit)=$&half fall=1
let tot_transistor_us = (t_off - t_on) * 1e6
let delay_core_ns = (t_on - 2u - 1.5n) * 1e9
echo "tot_transistor_us = $&tot_transistor_us"
echo "delay_core_ns = $&delay_core_ns"
.endc
