* numpix bench supply and references
.include benches/settings.spice

* supply through 10 ohm, with 1 pF of grid decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
csupply vdd 0 1p

* references drawn from vdd, 1 Tohm across each
irefb vdd iref_bias {iref_bias_na*1n}
rrefb vdd iref_bias 1e12
irefd vdd iref_db {iref_db_na*1n}
rrefd vdd iref_db 1e12
irefh vdd iref_thr {iref_thr_na*1n}
rrefh vdd iref_thr 1e12
irefr vdd iref_rst {ireset_pa*100p}
rrefr vdd iref_rst 1e12
