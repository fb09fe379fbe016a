Input amplifier with its reset device, quiet bias lines
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice
.include cells/numpix_bias.spice
.include cells/numpix_inj.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear
.param vdd=1.2 nqs=1 cdet_ff=2 cload_ff=1.5
.param vbase=0.15 holdon=0 qhit=10
.include benches/supply.spice

* sensor, hit at 8 us, noise input
cdet in 0 {cdet_ff*1f}
ihit in 0 pulse(0 {qhit*1.602e-19/2n} 8u 1n 1n 1n 1)
inoise 0 in dc 0 ac 0

* bank, with vbp and M8's gate line filtered as the bank's own filters will do
xbias iref_bias iref_db iref_rst vdd 0 vbp_bank vfb_bank vrst numpix_bias
rfilterp vbp_bank vbp 1e8
cfilterp vbp 0 100p
rfiltern iref_bias vbn 1e8
cfiltern vbn 0 100p

* blocks under test, outa loaded by a stand-in for stage 2
xamp in outa vdd 0 vbp vbn numpix_amp nqs={nqs}
xrst in outa vdd 0 vfb vrst numpix_rst
xinj 0 in numpix_inj
cwire_in in 0 0.3f
cload outa 0 {cload_ff*1f}

* vfb from a copy of M7 on an ideal baseline source, set below to V_DSsat(M8) + 40 mV
ifb vdd vfb_replica 10p
XM7R vfb_replica vfb_replica baseline 0 sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vbaseline baseline 0 {vbase}
rfilterf vfb_replica vfb 1e10
cfilterf vfb 0 100p

* Hold in and the amplifier's inner nodes at their rest levels for the first microsecond: the
* non-quasi-static model starts with empty channels, which fill from their terminals at t = 0 with
* milliamperes for picoseconds, and the picoamp loop would take milliseconds to undo the kick.
.param vhold_in=0.3 vhold_s1=0.8 vhold_d=0.6 vhold_m=0.3 vhold_outa=0.15
vcontrol control 0 pwl(0 {holdon} 1u {holdon} 1.01u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e18
vhold_in hold_in 0 {vhold_in}
shold_in in hold_in control 0 holdswitch
vhold_s1 hold_s1 0 {vhold_s1}
shold_s1 xamp.s1 hold_s1 control 0 holdswitch
vhold_d hold_d 0 {vhold_d}
shold_d xamp.d hold_d control 0 holdswitch
vhold_m hold_m 0 {vhold_m}
shold_m xamp.m hold_m control 0 holdswitch
vhold_outa hold_outa 0 {vhold_outa}
shold_outa outa hold_outa control 0 holdswitch

.control
* place the baseline at V_DSsat(M8) + 40 mV
let baseline_v = 0.15
op
repeat 4
  let vdsat8 = @n.xamp.xm8.nsg13_lv_nmos[vdss]
  let baseline_v = baseline_v + vdsat8 + 0.04 - v(outa)
  alterparam vbase = $&baseline_v
  reset
  op
end

* print the rest point
let vdsat8_v = @n.xamp.xm8.nsg13_lv_nmos[vdss]
let vdsat4_v = @n.xamp.xm4.nsg13_lv_pmos[vdss]
let knee_v = v(xamp.d) - vdsat4_v
let range_v = knee_v - v(outa)
let headroom_v = v(vdd) - v(xamp.s1)
let vsd_m1_mv = 1000 * (v(xamp.s1) - v(xamp.d))
let ireset_pa = 1e12 * @n.xrst.xm6.nsg13_lv_pmos[ids]
let ibias_na = 1e9 * @n.xamp.xmib.nsg13_lv_pmos[ids]
echo "vs1_v = $&v(xamp.s1)"
echo "vin_v = $&v(in)"
echo "outa_base_v = $&v(outa)"
echo "vdsat8_v = $&vdsat8_v"
echo "knee_v = $&knee_v"
echo "range_v = $&range_v"
echo "headroom_v = $&headroom_v"
echo "vsd_m1_mv = $&vsd_m1_mv"
echo "ireset_pa = $&ireset_pa"
echo "ibias_na = $&ibias_na"
set rest_in = $&v(in)
set rest_s1 = $&v(xamp.s1)
set rest_d = $&v(xamp.d)
set rest_m = $&v(xamp.m)
set rest_outa = $&v(outa)

* integrated output noise at outa, by device
alter inoise ac = 1
noise v(outa) inoise dec 10 1 10g 1
let outa_noise_mv = 1000 * onoise_total
echo "outa_noise_mv = $&outa_noise_mv"
print all > noise_by_device.txt
alter inoise ac = 0

* hits of 10, 300 and 1200 e-, in held for the first microsecond
alterparam vhold_in = $rest_in
alterparam vhold_s1 = $rest_s1
alterparam vhold_d = $rest_d
alterparam vhold_m = $rest_m
alterparam vhold_outa = $rest_outa
alterparam holdon = 1
foreach charge 10 300 1200
  alterparam qhit = $charge
  reset
  tran 0.2n 10u 0 0.2n
  meas tran before find v(outa) at=7.99u
  meas tran peak max v(outa) from=8u to=10u
  let gain_uv_per_e = 1e6 * (peak - before) / $charge
  let level = before + 0.135
  meas tran t_level when v(outa)=$&level rise=1 td=7.9u
  let t135_ns = 1e9 * (t_level - 8u - 1.5n)
  echo "gain_{$charge}_uv_per_e = $&gain_uv_per_e"
  if $charge eq 1200
    echo "t135_ns = $&t135_ns"
  end
end
.endc
.end
