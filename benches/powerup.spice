* numpix power-up frame
.include benches/settings.spice
.param ramp=10u ramp_on=1 qhit=0 thit=1 nqs=0

* supply ramp from 0 V through 10 ohm and 1 pF of grid decoupling; the references rise with it
vsupply vdd_source 0 dc {vdd*ramp_on} pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 10
csupply vdd 0 1p
irefb vdd iref_bias dc {iref_bias_na*1n*ramp_on} pwl(0 0 {ramp} {iref_bias_na*1n})
rrefb vdd iref_bias 1e12
irefd vdd iref_db dc {iref_db_na*1n*ramp_on} pwl(0 0 {ramp} {iref_db_na*1n})
rrefd vdd iref_db 1e12
irefh vdd iref_thr dc {iref_thr_na*1n*ramp_on} pwl(0 0 {ramp} {iref_thr_na*1n})
rrefh vdd iref_thr 1e12
irefr vdd iref_rst dc {ireset_pa*100p*ramp_on} pwl(0 0 {ramp} {ireset_pa*100p})
rrefr vdd iref_rst 1e12

xsensor in 0 numpix_sensor cdet=2f ileak=0 q={qhit} t0={thit}
vinj inj 0 0
xcore vdd 0 in inj hit iref_bias iref_db iref_thr iref_rst numpix_core
