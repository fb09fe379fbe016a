Core noise at outa and outb
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/numpix_bias.spice
.include cells/numpix_bias_stage2.spice
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice
.include cells/numpix_inj.spice
.include cells/numpix_gain2.spice
.include cells/numpix_disc.spice
.include benches/sensor.spice
.include cells/numpix_core.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 rshunt=1e16 reltol=1e-4 method=gear
.param vsup=1.2
.param vdd=vsup
.include benches/frame.spice
.param thit=1u qhit=10

* noise analysis input, no signal
inoise 0 in dc 0 ac 1

.control
set noaskquit

* operating point through a short transient, as the signoff benches do
optran 1 1 1 2u 2m 0

* integrated output noise, 1 Hz to 10 GHz
noise v(xcore.outb) inoise dec 20 1 10g
setplot noise2
let noise_outb = onoise_total
noise v(xcore.outa) inoise dec 20 1 10g
setplot noise4
let noise_outa = onoise_total

* gains from a 10 e- hit
tran 1n 10u
meas tran outb_base avg v(xcore.outb) from=0.5u to=0.99u
meas tran outb_low min v(xcore.outb) from=1u to=10u
meas tran outa_base avg v(xcore.outa) from=0.5u to=0.99u
meas tran outa_high max v(xcore.outa) from=1u to=10u
let gain_outb = (outb_base - outb_low)/10
let gain_outa = (outa_high - outa_base)/10
let enc_outb = noise2.noise_outb/gain_outb
let enc_outa = noise4.noise_outa/gain_outa
let gain_outb_uv = gain_outb*1e6
let gain_outa_uv = gain_outa*1e6
let noise_outb_mv = noise2.noise_outb*1e3
let noise_outa_mv = noise4.noise_outa*1e3
echo "noise_outb_mv = $&noise_outb_mv gain_outb_uv_per_e = $&gain_outb_uv enc_outb_e = $&enc_outb"
echo "noise_outa_mv = $&noise_outa_mv gain_outa_uv_per_e = $&gain_outa_uv enc_outa_e = $&enc_outa"
.endc
.end
