numpix threshold
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.include benches/replicas.spice
.param thit=1u bracket_low=0
.csparam bracket_low={bracket_low}
.save v(hit) v(vdd) v(xcore.outa)

.control
shell rm -f bisect.txt

* Steps are capped at 20 ns rather than at the 5 ns print step, which gave the same bisection
* about six times slower on the extracted core.

* bisect the charge, 9 steps over a 1024 e- bracket
let trip_level = 0
let base_level = 0
let low = bracket_low
let high = bracket_low + 1024
let step = 0
while step lt 9
  let charge = (low + high) / 2
  alterparam qhit = $&charge
  reset
  tran 5n 2.2u 0 20n
  meas tran hit_peak max v(hit) from=1u to=2.2u
  meas tran supply avg v(vdd) from=0.5u to=1u
  let half = 0.5 * supply
  let fired = hit_peak gt half
  echo "$&charge $&fired" >> bisect.txt
  if fired
    let high = charge
    meas tran t_trip when v(hit)=$&half rise=1
    meas tran trip_v find v(xcore.outa) at=t_trip
    meas tran base_v avg v(xcore.outa) from=0.5u to=1u
    let trip_level = trip_v
    let base_level = base_v
  else
    let low = charge
  end
  let step = step + 1
end

* outa where the lowest firing charge trips the discriminator
let trip_gain_mv_per_e = 1000 * (trip_level - base_level) / high
echo "trip_v = $&trip_level"
echo "outa_base_v = $&base_level"
echo "trip_gain_mv_per_e = $&trip_gain_mv_per_e"

* repeat both ends: a redrawn mismatch sample shows up as a contradiction
foreach charge $&low $&high
  alterparam qhit = $charge
  reset
  tran 5n 2.2u 0 20n
  meas tran hit_peak max v(hit) from=1u to=2.2u
  meas tran supply avg v(vdd) from=0.5u to=1u
  let half = 0.5 * supply
  let fired = hit_peak gt half
  echo "$charge $&fired" >> bisect.txt
end

* measured reset current
op
let ireset_meas_pa = 1e12 * @n.xreset_m6.nsg13_lv_pmos[ids]
echo "ireset_meas_pa = $&ireset_meas_pa"
.endc
.end
