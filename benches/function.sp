numpix function
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.param qinj=1200 tinj=45u coupling_af=0
.save v(hit) v(vdd) v(in) v(xcore.outa) v(xcore.xamp.s1) v(xcore.xamp.d) v(xcore.xamp.m)

* stray coupling from the hit output back to the electrode, off unless a case sets it
chitin hit in {coupling_af*1e-18}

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
let range_mv = 1000 * (knee_v - outa_base_v)
echo "vs1_v = $&vs1_v"
echo "vin_v = $&vin_v"
echo "vd_v = $&vd_v"
echo "vm_v = $&vm_v"
echo "outa_base_v = $&outa_base_v"
echo "knee_v = $&knee_v"
echo "range_mv = $&range_mv"
echo "vsd_m1_mv = $&vsd_m1_mv"
echo "ireset_meas_pa = $&ireset_meas_pa"
echo "ibias_meas_na = $&ibias_meas_na"

* Steps are capped at 20 ns, not at the print step. The sources' breakpoints resolve the 2 ns
* edges of the hits, and a 2 ns cap made each run ten times longer for the same pulses.
foreach size 2 0.5
  alterparam cdet_ff = $size

  * 1200 e- from the sensor, then 1200 e- through inj
  alterparam qhit = 1200
  alterparam qinj = 1200
  alterparam coupling_af = 0
  reset
  tran 2n 85u 0 20n
  wrdata hit_{$size}.txt v(hit)

  * the same pair with 20 aF from hit back to in
  alterparam coupling_af = 20
  reset
  tran 2n 85u 0 20n
  wrdata hit_coupled_{$size}.txt v(hit)

  * 1.2 times the nominal 300 e- threshold
  alterparam coupling_af = 0
  alterparam qhit = 360
  reset
  tran 2n 40u 0 20n
  wrdata hit_low_{$size}.txt v(hit)

end

* 10000 e- on the larger electrode, whose reset takes about 160 us at 10 pA
alterparam cdet_ff = 2
alterparam qhit = 10000
alterparam qinj = 0
reset
tran 5n 300u 0 50n
wrdata hit_large.txt v(hit)
.endc
.end
