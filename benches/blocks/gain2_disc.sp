Gain stage 2 and discriminator bench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/numpix_gain2.spice
.include cells/numpix_disc.spice
.temp 27
.options abstol=1e-16 gmin=1e-15 reltol=1e-4 method=gear

.param vsup=1.2 idb=30n vrest=0.2 vstep=0.55 vlarge=0.7

* supplies, split so each block's current reads alone
Vgain2 vdd_gain2 0 {vsup}
Vdisc vdd_disc 0 {vsup}
Vlogic vdd_logic 0 {vsup}
Vbank vdd_bank 0 {vsup}

* input: rest, step at 2 us, back to rest at 4 us, larger step at 8 us
Vin in 0 dc {vrest} ac 1 pwl(0 {vrest} 2u {vrest} 2.001u {vstep} 4u {vstep} 4.001u {vrest}
+ 8u {vrest} 8.001u {vlarge} 10u {vlarge} 10.001u {vrest})
Rin in outa 1k

* threshold current into a bank diode the size of M15
Idb vdd_bank vdb {idb}
Rdb vdd_bank vdb 1e12
XMDB vdb vdb 0 0 sg13_lv_nmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* blocks under test
Xgain2 outa outb vdd_gain2 0 numpix_gain2
Xdisc outb outd vdd_disc 0 vdb numpix_disc

* pixel output inverters
Xinv1 hitb outd vdd_logic 0 sg13g2_inv_1
Xinv2 hit hitb vdd_logic 0 sg13g2_inv_1

.control
set noaskquit

* rest point and input load
echo "step: op and ac at rest"
op
let half_v = v(vdd_gain2)/2
set half = "$&half_v"
let i_rest_gain2_na = -i(vgain2)*1e9
let i_rest_disc_na = -i(vdisc)*1e9
let i_rest_na = i_rest_gain2_na + i_rest_disc_na
let outb_rest_v = v(outb)
let outd_rest_v = v(outd)
echo "i_rest_na = $&i_rest_na"
echo "i_rest_gain2_na = $&i_rest_gain2_na"
echo "i_rest_disc_na = $&i_rest_disc_na"
echo "outb_rest_v = $&outb_rest_v"
echo "outd_rest_v = $&outd_rest_v"
ac lin 1 1meg 1meg
let load_ff = -imag(i(vin))/(2*pi*1e6)*1e15
echo "load_ff = $&load_ff"

* slow ramp of outa
echo "step: dc ramp 0.2 to 0.7 V"
dc vin 0.2 0.7 0.001
let gain = -deriv(v(outb))
let i_blocks = -(i(vgain2) + i(vdisc))*1e9
let i_gain2 = -i(vgain2)*1e9
meas dc trip_v find v(outa) when v(outd)=$half cross=1
meas dc gain_at_trip find gain when v(outd)=$half cross=1
meas dc i_trip_na find i_blocks when v(outd)=$half cross=1
meas dc i_trip_gain2_na find i_gain2 when v(outd)=$half cross=1
meas dc hit_ramp_end_v find v(hit) at=0.7
echo "trip_v = $&trip_v"
echo "gain_at_trip = $&gain_at_trip"
echo "i_trip_na = $&i_trip_na"
echo "i_trip_gain2_na = $&i_trip_gain2_na"
echo "hit_ramp_end_v = $&hit_ramp_end_v"
set trip = "$&trip_v"

* steps over the trip and back
echo "step: transient steps to vstep and vlarge"
tran 1n 12u
meas tran hit_rest_v max v(hit) from=0.1u to=2u
meas tran hit_after_v max v(hit) from=6u to=8u
meas tran hit_end_v max v(hit) from=11u to=12u
meas tran hit_step_v max v(hit) from=2u to=4u
meas tran hit_large_v max v(hit) from=8u to=10u
meas tran t_cross_s when v(outa)=$trip rise=1 from=1.9u to=4u
meas tran t_hit_s when v(hit)=$half rise=1 from=1.9u to=4u
meas tran t_cross_large_s when v(outa)=$trip rise=1 from=7.9u to=10u
meas tran t_hit_large_s when v(hit)=$half rise=1 from=7.9u to=10u
meas tran t_drop_s when v(outa)=$trip fall=1 from=3.9u to=8u
meas tran t_release_s when v(hit)=$half fall=1 from=3.9u to=8u
let delay_ns = (t_hit_s - t_cross_s)*1e9
let release_ns = (t_release_s - t_drop_s)*1e9
let delay_large_ns = (t_hit_large_s - t_cross_large_s)*1e9
echo "hit_rest_v = $&hit_rest_v"
echo "hit_after_v = $&hit_after_v"
echo "hit_end_v = $&hit_end_v"
echo "hit_step_v = $&hit_step_v"
echo "hit_large_v = $&hit_large_v"
echo "delay_ns = $&delay_ns"
echo "delay_large_ns = $&delay_large_ns"
echo "release_ns = $&release_ns"
.endc
.end
