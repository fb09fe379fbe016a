Stage 2 and discriminator trip spread
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/numpix_gain2.spice
.include cells/numpix_disc.spice
.include cells/numpix_bias_stage2.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear seed=1

.param vsup=1.2 idb=30n vbase=0.19

* supply and threshold current
Vsup vdd 0 {vsup}
Idb vdd vdb {idb}
Rdb vdd vdb 1e12
Xbias vdb 0 numpix_bias_stage2

* outa: rest, then up at the reset slope of 40 mV/us
Vin in 0 dc {vbase} pwl(0 {vbase} 2u {vbase} 7u {vbase+0.2})
Rin in outa 1k
Cout outa 0 3f

* blocks under test with their loads
Xgain2 outa outb vdd 0 vdb numpix_gain2
Xdisc outb outd hitb vdd 0 vdb numpix_disc
Xinv1 hitb outd vdd 0 sg13g2_inv_1
Xinv2 hit hitb vdd 0 sg13g2_inv_1
Cwb outb 0 0.3f
Cwd outd 0 0.3f

.control
set noaskquit
op
let i12_na = @n.xgain2.xm12.nsg13_lv_nmos[ids]*1e9
echo "result rest i12_na = $&i12_na"

* trip level above the baseline
tran 5n 7u
meas tran t_up when v(hit)=0.6 rise=1
meas tran outa_trip find v(outa) at=t_up
let trip_mv = (outa_trip - 0.19)*1000
echo "result trip_mv = $&trip_mv"
.endc
.end
