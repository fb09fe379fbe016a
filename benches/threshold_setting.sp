numpix threshold against its setting
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.include benches/replicas.spice
.param thit=1u ireset_pa=10
.csparam default_na={iref_thr_na}
.save v(hit) v(vdd)

.control
* bisect the threshold at half, once and twice the threshold current's default
* Steps are capped at 20 ns, as in the threshold bench. default_na follows each alterparam, so
* the default is copied first.
let base_na = default_na
echo "setting_default_na = $&base_na"
foreach scale 0.5 1 2
  shell rm -f bisect_{$scale}.txt
  let setting = $scale * base_na
  alterparam iref_thr_na = $&setting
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
    echo "$&charge $&fired" >> bisect_{$scale}.txt
    if fired
      let high = charge
    else
      let low = charge
    end
    let step = step + 1
  end
end

* measured reset current at the default setting
alterparam iref_thr_na = $&base_na
reset
op
let ireset_meas_pa = 1e12 * @n.xreset_m6.nsg13_lv_pmos[ids]
echo "ireset_meas_pa = $&ireset_meas_pa"
.endc
.end
