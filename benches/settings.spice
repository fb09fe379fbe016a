* numpix bench current settings
.param ireset_pa=10 iref_bias_na=25 iref_db_na=30

* threshold current, one setting for each reset current, chosen at tt on the nominal sample
.param iref_thr_10pa_na=32 iref_thr_35pa_na=15.5
.param iref_thr_na={ireset_pa > 20 ? iref_thr_35pa_na : iref_thr_10pa_na}
