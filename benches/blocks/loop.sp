Amplifier and reset loop bench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice
.include cells/numpix_bias.spice
.include cells/numpix_inj.spice
.include benches/sensor.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear

.param vdd=1.2
.include benches/supply.spice

* amplifier and reset, loaded at outa by a 1 fF stand-in for stage 2
xsensor in 0 numpix_sensor cdet=2f ileak=0 q=1200 t0=2u
xbias iref_bias iref_db iref_rst vdd 0 vbp vfb vrst numpix_bias
xamp in outa vdd 0 vbp iref_bias numpix_amp
xrst in outa vdd 0 vfb vrst numpix_rst
xinj 0 in numpix_inj
cload outa 0 1f

.control
op
echo "rest: in_v = $&v(in), outa_v = $&v(outa), s1_v = $&v(xamp.s1), d_v = $&v(xamp.d)"
tran 2n 40u
meas tran outa_peak_v max v(outa)
meas tran in_drop_v min v(in)
meas tran outa_end_v find v(outa) at=39u
.endc
.end
