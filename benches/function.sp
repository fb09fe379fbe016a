numpix function
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice
.include benches/replicas.spice
.param qinj=1200 tinj=45u coupling_af=0
.save v(hit) v(vdd) v(in) v(xcore.outa) v(xcore.xamp.s1) v(xcore.xamp.d) v(xcore.xamp.m)

* The replicas copy MIB and M4 of the nominal sample, so they read the bias current and the knee on
* the extracted core too. Their currents come from the copies, never from the pixel.

* copies of the amplifier's node voltages
gbias_vdd 0 bias_vdd vdd 0 1
rbias_vdd bias_vdd 0 1
gbias_gate 0 bias_gate xcore.vbp 0 1
rbias_gate bias_gate 0 1
gbias_s1 0 bias_s1 xcore.xamp.s1 0 1
rbias_s1 bias_s1 0 1
gknee_outa 0 knee_outa xcore.outa 0 1
rknee_outa knee_outa 0 1
gknee_m 0 knee_m xcore.xamp.m 0 1
rknee_m knee_m 0 1
gknee_d 0 knee_d xcore.xamp.d 0 1
rknee_d knee_d 0 1
gknee_s1 0 knee_s1 xcore.xamp.s1 0 1
rknee_s1 knee_s1 0 1

* MIB and M4 as in numpix_amp
xbias_mib bias_s1 bias_gate bias_vdd bias_vdd sg13_lv_pmos w=1.6u l=2u ng=8 ad=0.30p as=0.37p pd=4.6u ps=5.6u
xknee_m4 knee_outa knee_m knee_d knee_s1 sg13_lv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* stray coupling from the hit output back to the electrode, off unless a case sets it
chitin hit in {coupling_af*1e-18}

.control
* print the rest point
op
let vs1_v = v(xcore.xamp.s1)
let vin_v = v(in)
let vd_v = v(xcore.xamp.d)
let outa_base_v = v(xcore.outa)
let knee_v = v(xcore.xamp.d) - @n.xknee_m4.nsg13_lv_pmos[vdss]
let ireset_meas_pa = 1e12 * @n.xreset_m6.nsg13_lv_pmos[ids]
let vm_v = v(xcore.xamp.m)
let ibias_meas_na = 1e9 * @n.xbias_mib.nsg13_lv_pmos[ids]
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
tran 5n 300u 0 20n
wrdata hit_large.txt v(hit)
.endc
.end
