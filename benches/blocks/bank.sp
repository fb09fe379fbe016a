Mirror bank with the pixel loads on every line
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/numpix_bias.spice
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice
.include cells/numpix_disc.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 rshunt=1e16 reltol=1e-4 method=gear

.param vdd=1.2 nqs=0
.include benches/supply.spice

* bank and its loads: MIB and M8, M5 to M7, M15
xbias iref_bias iref_db iref_thr iref_rst vdd 0 vbp vbn vfb vrst numpix_bias
xamp amp_in amp_out vdd 0 vbp vbn numpix_amp
xrst in outa vdd 0 vfb vrst numpix_rst
xdisc outb outd hitb vdd 0 iref_db iref_thr numpix_disc

* hold the pixel nodes at their rest levels; outa follows the replica's obr
vamp_in amp_in 0 0.39
eamp_out amp_out 0 xbias.obr 0 1
vin in 0 0.39
eouta outa 0 xbias.obr 0 1
voutb outb 0 1.0
voutd outd 0 0.1

.control
* run both reset settings and print each line's current and level
foreach setting 10 35
  alterparam ireset_pa = $setting
  reset
  op
  let ireset_pa = 1e12 * @n.xrst.xm6.nsg13_lv_pmos[ids]
  let ireset_error_pct = 100 * (ireset_pa / $setting - 1)
  let ibias_na = 1e9 * @n.xamp.xmib.nsg13_lv_pmos[ids]
  let ibiasn_na = 1e9 * @n.xamp.xm8.nsg13_lv_nmos[ids]
  let idb_na = 1e9 * @n.xdisc.xm15a.nsg13_lv_nmos[ids]
  let m8_vdsat_mv = 1000 * @n.xamp.xm8.nsg13_lv_nmos[vdss]
  let baseline_mv = 1000 * v(xbias.obr)
  let vb_mv = 1000 * v(xbias.vb)
  let margin_mv = baseline_mv - m8_vdsat_mv
  let vfb_mv = 1000 * v(vfb)
  let bank_na = -1e9 * i(vsupply) - ibias_na
  echo "reset $setting pA:"
  echo "  ireset_pa = $&ireset_pa"
  echo "  ireset_error_pct = $&ireset_error_pct"
  echo "  ibias_na = $&ibias_na, ibiasn_na = $&ibiasn_na, idb_na = $&idb_na"
  echo "  baseline_mv = $&baseline_mv, vb_mv = $&vb_mv, m8_vdsat_mv = $&m8_vdsat_mv, margin_mv = $&margin_mv"
  echo "  vfb_mv = $&vfb_mv, bank_na = $&bank_na"
end
.endc
.end
