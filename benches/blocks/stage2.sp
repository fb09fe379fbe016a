Stage 2 and discriminator bench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/numpix_gain2.spice
.include cells/numpix_disc.spice
.include cells/numpix_bias.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear

.param vsup=1.2 idb=30n ithr=30n vbase=0.19 rate=40k nqs=0

* supplies, split so each block's current reads alone
Vgain2 vdd_gain2 0 {vsup}
Vdisc vdd_disc 0 {vsup}
Vlogic vdd_logic 0 {vsup}
Vbank vdd_bank 0 {vsup}

* outa: rest, ramp up at the reset slope from 2 us, back down from 12 us
Vin in 0 dc {vbase} ac 1 pwl(0 {vbase} 2u {vbase} 7u {vbase+0.2} 12u {vbase+0.2} 17u {vbase} 40u {vbase})
Rin in outa 1k
Cout outa 0 3f

* stage-2 and threshold currents
Idb vdd_bank vdb {idb}
Rdb vdd_bank vdb 1e12
Ithr vdd_bank vthr {ithr}
Rthr vdd_bank vthr 1e12
Ibias vdd_bank iref_bias 25n
Irst vdd_bank iref_rst 1n
Xbias iref_bias vdb vthr iref_rst vdd_bank 0 vbp vbn vfb vrst numpix_bias

* blocks under test
Xgain2 outa outb vdd_gain2 0 vdb numpix_gain2
Xdisc outb outd hitb vdd_disc 0 vdb vthr numpix_disc
Xinv1 hitb outd vdd_logic 0 sg13g2_inv_1
Xinv2 hit hitb vdd_logic 0 sg13g2_inv_1
Cwb outb 0 0.3f
Cwd outd 0 0.3f

.control
set noaskquit
echo "step: op"
op
let i_gain2_na = -i(vgain2)*1e9
let i_disc_na = -i(vdisc)*1e9
echo "i_gain2_na = $&i_gain2_na  i_disc_na = $&i_disc_na"
print v(xgain2.x) v(xgain2.w) v(xgain2.w2) v(outb) v(outd) v(hit) v(vdb)
print @n.xgain2.xm12.nsg13_lv_nmos[ids] @n.xgain2.xm16.nsg13_lv_pmos[ids] @n.xgain2.xm17a.nsg13_lv_nmos[ids] @n.xdisc.xm14.nsg13_lv_pmos[ids] @n.xgain2.xmpr.nsg13_lv_pmos[ids] v(xgain2.gr) @n.xgain2.xm20.nsg13_lv_pmos[ids]

echo "step: ac from outa"
ac dec 20 1 1g
let gb = abs(v(outb))
let gx = abs(v(xgain2.x))
meas ac gx_1m find gx at=1e6
meas ac gb_1k find gb at=1e3
meas ac gb_100k find gb at=1e5
meas ac gbmax max gb
let g3 = gbmax/sqrt(2)
meas ac f_low when gb=g3 rise=1
meas ac f_high when gb=g3 fall=last
echo "gx_1m = $&gx_1m  gb_1k = $&gb_1k gb_100k = $&gb_100k gbmax = $&gbmax f_low = $&f_low f_high = $&f_high"
let load_ff = -imag(i(vin))/(2*pi*1e6)*1e15
meas ac load find load_ff at=1e6
echo "load_ff = $&load"

echo "step: ramp"
tran 2n 40u
let rel = v(outa) - 0.19
meas tran t_up when v(hit)=0.6 rise=1
meas tran trip_mv find rel at=t_up
meas tran t_dn when v(hit)=0.6 fall=1
meas tran release_mv find rel at=t_dn
meas tran x_at_up find v(xgain2.x) at=t_up
let trip_mv = trip_mv*1000
let release_mv = release_mv*1000
echo "trip_mv = $&trip_mv release_mv = $&release_mv x_at_up = $&x_at_up"
meas tran xend find v(xgain2.x) at=40u
meas tran ipk max i(vgain2)
echo "xend = $&xend"
wrdata ramp.txt v(outa) v(xgain2.x) v(outb) v(outd) v(hit) v(xgain2.w) v(xgain2.w2)
.endc
.end
