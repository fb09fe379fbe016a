* numpix model bench: stage 2 with the discriminator
.include benches/supply.spice
.param nqs=0 base=0.15 fast=0.28 slow=0.3 slope=30
.csparam tstop={26u+slow/slope*1m+5u}
.csparam base={base}

* outa from a source through 10 kohm: a fast step for the delay, then a slow ramp up,
* a hold and a ramp down at the reset's own slope in mV/us
vdrive drive 0 pwl(0 {base} 2u {base} 2.005u {base+fast} 3u {base+fast} 3.005u {base}
+ 10u {base} 16u {base+slow} 26u {base+slow} {26u+slow/slope*1m} {base})
rdrive drive outa 10k

* bank, stage 2, discriminator and the two inverters
xbias iref_bias iref_db iref_thr iref_rst vdd 0 vbp vbn vfb vrst numpix_bias
xgain2 outa outb vdd 0 iref_db numpix_gain2
xdisc outb outd hitb vdd 0 iref_db iref_thr numpix_disc
xinv1 hitb outd vdd 0 sg13g2_inv_1
xinv2 hit hitb vdd 0 sg13g2_inv_1
.save v(outa) v(hit) v(vdd) v(xgain2.x)

.control
tran 5n $&tstop 0 20n
meas tran supply avg v(vdd) from=0.5u to=1.9u
let half = 0.5 * supply

* delay of the fast step from its middle to hit
meas tran t_fast when v(hit)=$&half rise=1
let delay_ns = (t_fast - 2.0025u) * 1e9
echo "delay_ns = $&delay_ns"

* trip on the slow ramp, release on the way down
meas tran t_on when v(hit)=$&half rise=2
meas tran t_off when v(hit)=$&half fall=2
meas tran v_on find v(outa) at=t_on
meas tran v_off find v(outa) at=t_off
let trip_mv = 1000 * (v_on - base)
let release_seen_mv = 1000 * (v_off - base)
let high_us = (t_off - t_on) * 1e6
echo "trip_mv = $&trip_mv"
echo "release_seen_mv = $&release_seen_mv"
echo "high_us = $&high_us"

* x's share of the ramp and its droop over the hold, referred to outa
meas tran x_rest avg v(xgain2.x) from=9u to=9.9u
meas tran x_top find v(xgain2.x) at=16.2u
meas tran x_held find v(xgain2.x) at=25.9u
meas tran outa_top find v(outa) at=16.2u
let coupling = (x_top - x_rest) / (outa_top - base)
let droop_mv_per_us = 1000 * (x_top - x_held) / coupling / 9.7
echo "coupling = $&coupling"
echo "droop_mv_per_us = $&droop_mv_per_us"
.endc
