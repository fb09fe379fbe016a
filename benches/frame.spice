* numpix bench frame
.param cdet_ff=2 ileak_pa=0 qhit=1200 thit=5u qinj=0 tinj=1 cinj_nominal=2.15f nqs=0

.include benches/supply.spice

* sensor and injection driver (1 kohm, 2 ns edges)
xsensor in 0 numpix_sensor cdet={cdet_ff*1f} ileak={ileak_pa*1p} q={qhit} t0={thit}
vinj inj_source 0 pwl(0 0 {tinj} 0 {tinj+2n} {-qinj*1.602e-19/cinj_nominal})
rinj inj_source inj 1k

* start Newton near the rest point
.include benches/nodeset.spice

xcore vdd 0 in inj hit iref_bias iref_db iref_thr iref_rst numpix_core
