numpix function
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param qinj=1200 tinj=45u
.save v(hit) v(vdd) v(in) v(xcore.outa) v(xcore.xamp.s1) v(xcore.xamp.d) v(xcore.xamp.m)

.control
* print the rest point
op
let vs1_v = v(xcore.xamp.s1)
let vin_v = v(in)
let vd_v = v(xcore.xamp.d)
let outa_base_v = v(xcore.outa)
let knee_v = v(xcore.xamp.d) - @n.xcore.xamp.xm4.nsg13_lv_pmos[vdss]
let ireset_meas_pa = 1e12 * @n.xcore.xrst.xm6.nsg13_lv_pmos[ids]
let vm_v = v(xcore.xamp.m)
let ibias_meas_na = 1e9 * @n.xcore.xamp.xmib.nsg13_lv_pmos[ids]
let vsd_m1_mv = 1000 * (vs1_v - vd_v)
echo "vs1_v = $&vs1_v"
echo "vin_v = $&vin_v"
echo "vd_v = $&vd_v"
echo "vm_v = $&vm_v"
echo "outa_base_v = $&outa_base_v"
echo "knee_v = $&knee_v"
echo "vsd_m1_mv = $&vsd_m1_mv"
echo "ireset_meas_pa = $&ireset_meas_pa"
echo "ibias_meas_na = $&ibias_meas_na"

* run both electrode sizes
foreach size 2 0.5
  alterparam cdet_ff = $size
  reset
  tran 2n 85u
  meas tran supply avg v(vdd) from=1u to=4.9u
  let half = 0.5 * supply
  meas tran t_hit when v(hit)=$&half rise=1
  meas tran outa_at_hit_v find v(xcore.outa) at=t_hit
  wrdata hit_{$size}.txt v(hit)
end
.endc
.end
