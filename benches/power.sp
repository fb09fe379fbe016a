numpix power
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param qhit=0
.save i(vsupply) v(vdd_source)

.control
tran 10n 20u
* average the idle supply current after 5 us
meas tran supply_current avg i(vsupply) from=5u to=20u
meas tran supply_voltage avg v(vdd_source) from=5u to=20u
let power_uw = -1e6 * supply_current * supply_voltage
echo "power_uw = $&power_uw"
.endc
.end
