* numpix front-end core
.subckt numpix_core vdd vss in inj hit iref_bias iref_db iref_thr iref_rst

* bias bank; the reference diodes' nodes are the gate lines of stage 2 and the discriminator
xbias iref_bias iref_db iref_thr iref_rst vdd vss vbp vbn vfb vrst numpix_bias

* charge amplifier with its reset loop
xamp in outa vdd vss vbp vbn numpix_amp
xrst in outa vdd vss vfb vrst numpix_rst
xinj inj in numpix_inj

* second stage and discriminator
xgain2 outa outb vdd vss iref_db numpix_gain2
xdisc outb outd hitb vdd vss iref_db iref_thr numpix_disc

* output buffers
xinv1 hitb outd vdd vss sg13g2_inv_1
xinv2 hit hitb vdd vss sg13g2_inv_1

.ends numpix_core
