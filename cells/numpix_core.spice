* numpix front-end core
.subckt numpix_core vdd vss in inj hit iref_bias iref_db iref_rst

* bias bank; iref_bias is also M8's gate line and iref_db the gate line of M15
xbias iref_bias iref_db iref_rst vdd vss vbp vfb vrst numpix_bias

* charge amplifier with its reset loop
xamp in outa vdd vss vbp iref_bias numpix_amp
xrst in outa vdd vss vfb vrst numpix_rst
xinj inj in numpix_inj

* second stage and discriminator
xgain2 outa outb vdd vss numpix_gain2
xdisc outb outd vdd vss iref_db numpix_disc

* output buffers
xinv1 hitb outd vdd vss sg13g2_inv_1
xinv2 hit hitb vdd vss sg13g2_inv_1

* estimated wire loads, until the core is drawn
cwire_in in vss 0.3f
cwire_outa outa vss 0.3f
cwire_outb outb vss 0.3f
cwire_outd outd vss 0.3f
cwire_hitb hitb vss 0.5f
.ends numpix_core
