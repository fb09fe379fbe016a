Mirror bank bench
.lib cornerMOSlv.lib mos_tt
.include cells/numpix_bias.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear

.param vsup=1.2 irst=1n

* supply and references, 1 Tohm across each
vsupply vdd 0 {vsup}
irefb vdd iref_bias 25n
rrefb vdd iref_bias 1e12
irefd vdd iref_db 30n
rrefd vdd iref_db 1e12
irefr vdd iref_rst {irst}
rrefr vdd iref_rst 1e12

xbias iref_bias iref_db iref_rst vdd 0 vbp vfb vrst numpix_bias

* loads standing in for the pixel: MIB, and M5 with M6 into 0.45 V
XMIB s1 vbp vdd vdd sg13_lv_pmos w=1.6u l=2u ng=8 ad=0.30p as=0.37p pd=4.6u ps=5.6u
vs1 s1 0 0.8
XM5 p5 vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6 in vrst p5 vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vin in 0 0.45

.control
foreach current 1n 3.5n
  alterparam irst = $current
  reset
  op
  let ireset_pa = 1e12 * i(vin)
  let ibias_na = 1e9 * i(vs1)
  echo "iref_rst $current: ireset_pa = $&ireset_pa, ibias_na = $&ibias_na, vfb_v = $&v(vfb)"
end
.endc
.end
