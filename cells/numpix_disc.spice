* Current discriminator

.subckt numpix_disc outb outd hitb vdd vss vdb vthr

* mirror of the stage 2 load
XM14 outd outb vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ same as M16: 0.5 um2 for matching, 3.5 fF on outb

* release sink, held while hit is high
* One unit over two in parallel carries 2/3 of an 8 um unit, about 13 nA at tt, twice the rest
* current. It stays on iref_db with the rest sink, or a low threshold setting would latch hit high.
XM15a outd vdb n15 vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u rfmode={nqs}
XM15b n15 vdb vss vss sg13_lv_nmos w=1u l=8u ng=2 ad=0.12p as=0.18p pd=1.6u ps=2.4u rfmode={nqs}

* trip unit, on while hitb is high
* It copies iref_thr at unity, so the trip is the release sink plus iref_thr and the threshold follows
* iref_thr. The step it leaves when hit rises is the hysteresis, which must exceed the charge that hit
* can couple back into in when it falls (20 aF is 150 e-).
XM15H outd vthr nh vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u rfmode={nqs}
XMSW nh hitb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends numpix_disc
