Mirror bank bench
.lib cornerMOSlv.lib mos_tt
.include cells/numpix_bias.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear

.param vdd=1.2
.include benches/supply.spice
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice

xbias iref_bias iref_db iref_rst vdd 0 vbp vfb vrst numpix_bias

* pixel loads on the bias lines, input and output held at their rest levels
xamp amp_in amp_out vdd 0 vbp iref_bias numpix_amp
vamp_in amp_in 0 0.39
vamp_out amp_out 0 0.19
xrst in in vdd 0 vfb vrst numpix_rst
vin in 0 0.45

.control
foreach current 10 35
  alterparam ireset_pa = $current
  reset
  op
  let ireset_pa = 1e12 * i(vin)
  let ibias_na = 1e9 * @n.xamp.xmib.nsg13_lv_pmos[ids]
  echo "reset $current pA nominal: ireset_pa = $&ireset_pa, ibias_na = $&ibias_na, vfb_v = $&v(vfb)"
end
.endc
.end
