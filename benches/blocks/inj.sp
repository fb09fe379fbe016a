Injection capacitor bench
.lib cornerCAP.lib cap_typ
.include cells/numpix_inj.spice

* drive the bottom plate, top plate held at 0 V
vdrive inj 0 dc 0 ac 1
xinj inj 0 numpix_inj

.control
ac lin 1 1meg 1meg
let cinj_ff = 1e15 * abs(imag(i(vdrive))) / (2 * pi * 1e6)
echo "cinj_ff = $&cinj_ff"
let charge_e_per_mv = cinj_ff * 1e-18 / 1.602e-19
echo "charge_e_per_mv = $&charge_e_per_mv"
.endc
.end
