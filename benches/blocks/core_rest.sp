Core rest point of stage 2 and the discriminator
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.options abstol=1e-16 gmin=1e-15 rshunt=1e16 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.include cells/numpix_bias.spice
.include cells/numpix_amp.spice
.include cells/numpix_rst.spice
.include cells/numpix_inj.spice
.include cells/numpix_gain2.spice
.include cells/numpix_disc.spice
.include benches/sensor.spice
.include cells/numpix_core.spice
.include benches/frame.spice

.control
* Run from the worktree root. For another corner, change the mos_ library, .temp and vdd.
* A "Transient op started" line in the log means that Newton failed and the loop may not be settled.
echo "step: operating point"
op

* print the loop state
* w between its rails means the rest loop regulates, and M16 then matches M17.
let x_v = v(xcore.xgain2.x)
let w2_v = v(xcore.xgain2.w2)
let w_v = v(xcore.xgain2.w)
let outb_v = v(xcore.outb)
let vdb_v = v(iref_db)
let i12_na = 1e9 * @n.xcore.xgain2.xm12.nsg13_lv_nmos[ids]
let i16_na = 1e9 * @n.xcore.xgain2.xm16.nsg13_lv_pmos[ids]
let i17_na = 1e9 * @n.xcore.xgain2.xm17a.nsg13_lv_nmos[ids]
let i21_na = 1e9 * @n.xcore.xgain2.xm21.nsg13_lv_nmos[ids]
let ir_pa = 1e12 * @n.xcore.xgain2.xmra.nsg13_lv_nmos[ids]
echo "x_v = $&x_v  w2_v = $&w2_v  w_v = $&w_v  outb_v = $&outb_v  vdb_v = $&vdb_v"
echo "i12_na = $&i12_na  i16_na = $&i16_na  i17_na = $&i17_na  i21_na = $&i21_na  restorer_pa = $&ir_pa"
.endc
.end
