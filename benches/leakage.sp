numpix leakage tolerance
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.include benches/replicas.spice
.param thit=1u ireset_pa=10
.save v(hit) v(vdd) v(xcore.outa)

.control
* bisect the threshold with and without 3 pA of leakage
* Steps are capped at 20 ns, as in the threshold bench.
foreach leakage 0 3
  shell rm -f bisect_{$leakage}.txt
  alterparam ileak_pa = $leakage
  let trip_level = 0
  let base_level = 0
  let low = 0
  let high = 1024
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
    echo "$&charge $&fired" >> bisect_{$leakage}.txt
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

  * charge gain at the trip level, from the lowest firing step
  let trip_gain_mv_per_e = 1000 * (trip_level - base_level) / high
  echo "trip_gain_mv_per_e_leak{$leakage} = $&trip_gain_mv_per_e"
  echo "trip_v_leak{$leakage} = $&trip_level"
  echo "base_v_leak{$leakage} = $&base_level"
end

* measured reset current with the leakage on
op
let ireset_meas_pa = 1e12 * @n.xreset_m6.nsg13_lv_pmos[ids]
echo "ireset_meas_pa = $&ireset_meas_pa"
.endc
.end
