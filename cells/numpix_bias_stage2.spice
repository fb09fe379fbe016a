* Stage 2 references

.subckt numpix_bias_stage2 iref_db vss

* iref_db diode, gate line of IDB, the rest-current sink and the limiter
XMDB iref_db iref_db vss vss sg13_lv_nmos w=2u l=2u ng=4 ad=0.24p as=0.36p pd=3.2u ps=4.8u

.ends numpix_bias_stage2
