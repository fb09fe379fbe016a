* numpix bench frame
.param ireset_pa=10 cdet_ff=2 ileak_pa=0 qhit=1200 thit=5u qinj=0 tinj=1
.param iref_bias_na=25 iref_db_na=30 cinj_nominal=2.15f

* supply through 10 ohm, with 1 pF of grid decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
csupply vdd 0 1p

* references drawn from vdd, 1 Tohm across each
irefb vdd iref_bias {iref_bias_na*1n}
rrefb vdd iref_bias 1e12
irefd vdd iref_db {iref_db_na*1n}
rrefd vdd iref_db 1e12
irefr vdd iref_rst {ireset_pa*100p}
rrefr vdd iref_rst 1e12

* sensor and injection driver (1 kohm, 2 ns edges)
xsensor in 0 numpix_sensor cdet={cdet_ff*1f} ileak={ileak_pa*1p} q={qhit} t0={thit}
vinj inj_source 0 pwl(0 0 {tinj} 0 {tinj+2n} {-qinj*1.602e-19/cinj_nominal})
rinj inj_source inj 1k

xcore vdd 0 in inj hit iref_bias iref_db iref_rst numpix_core
