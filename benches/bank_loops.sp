numpix bank loop steps
.include benches/sensor.spice
.param nqs=0 cdet_ff=2 step_vfb=0 step_vrst=0 step_rst=0
.csparam reset_setting={ireset_pa}

.include benches/supply.spice

* blocks one by one, so the bank's outputs are nets of their own
xsensor in 0 numpix_sensor cdet={cdet_ff*1f} ileak=0 q=0
xbias iref_bias iref_db iref_thr iref_rst vdd 0 vbp vbn vfb vrst numpix_bias
xamp in outa vdd 0 vbp vbn numpix_amp
xrst in outa vdd 0 vfb vrst numpix_rst
xinj 0 in numpix_inj
xgain2 outa outb vdd 0 iref_db numpix_gain2
xdisc outb outd hitb vdd 0 iref_db iref_thr numpix_disc
xinv1 hitb outd vdd 0 sg13g2_inv_1

* wiring of the drawn core outside the blocks' own estimates, from its extraction
cwire_in in 0 0.9f
cwire_outa outa 0 2.6f

* start Newton near the rest point
.include benches/nodeset_blocks.spice

* current steps into each loop's output, and a 10 % step of the reset reference
istep_vfb 0 vfb pwl(0 0 20u 0 20.001u {step_vfb})
istep_vrst 0 vrst pwl(0 0 20u 0 20.001u {step_vrst})
istep_rst vdd iref_rst pwl(0 0 20u 0 20.001u {step_rst})
.save v(vfb) v(vrst) v(xbias.gate_r)

.control
* Each response is read as its first lobe and the first lobe of the other sign after it. Their
* ratio is the overshoot of a second-order loop: 20 % is a damping of 0.46, about 48 degrees.
let ring_worst = 0

* vfb amplifier: 20 pA into vfb, a step response
alterparam step_vfb = 20p
reset
tran 20n 300u
meas tran v0 find v(vfb) at=19u
meas tran vf avg v(vfb) from=280u to=300u
meas tran vmax max v(vfb) from=20u to=300u
let vfb_ring_pct = 100 * (vmax - vf) / (vf - v0)
echo "vfb_step_mv = $&vf"
echo "vfb_ring_pct = $&vfb_ring_pct"
if vfb_ring_pct gt ring_worst
  let ring_worst = vfb_ring_pct
end

* vrst follower loop: 100 pA into vrst, which the loop takes back to its level
alterparam step_vfb = 0
alterparam step_vrst = 100p
reset
tran 20n 300u
meas tran v0 find v(vrst) at=19u
meas tran vmax max v(vrst) from=20u to=300u
let half = v0 + 0.5 * (vmax - v0)
meas tran t_down when v(vrst)=$&half fall=1 from=20u
meas tran vmin min v(vrst) from=$&t_down to=300u
let vrst_ring_pct = 100 * (v0 - vmin) / (vmax - v0)
if vrst_ring_pct lt 0
  let vrst_ring_pct = 0
end
echo "vrst_ring_pct = $&vrst_ring_pct"
if vrst_ring_pct gt ring_worst
  let ring_worst = vrst_ring_pct
end

* reset mirror input loop: iref_rst up by 10 %, seen on gate_r
alterparam step_vrst = 0
let step = reset_setting * 10p
alterparam step_rst = $&step
reset
tran 20n 300u
meas tran v0 find v(xbias.gate_r) at=19u
meas tran vf avg v(xbias.gate_r) from=280u to=300u
meas tran vmax max v(xbias.gate_r) from=20u to=300u
let gate_r_ring_pct = 100 * (vmax - vf) / (vf - v0)
echo "gate_r_ring_pct = $&gate_r_ring_pct"
if gate_r_ring_pct gt ring_worst
  let ring_worst = gate_r_ring_pct
end
echo "ring_pct = $&ring_worst"
.endc
.end
