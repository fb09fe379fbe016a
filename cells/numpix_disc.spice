* Current discriminator

.subckt numpix_disc outb outd hitb vdd vss vdb

* mirror of the stage 2 load
XM14 outd outb vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ same as M16: 0.5 um2 for matching, 3.5 fF on outb

* threshold sink, held while hit is high
* Two segments in series at the iref_db diode's length give 5.6 nA, about twice the rest current.
XM15a outd vdb n15 vss sg13_lv_nmos w=0.75u l=2u ad=0.26p as=0.26p pd=2.2u ps=2.2u
XM15b n15 vdb vss vss sg13_lv_nmos w=0.75u l=2u ad=0.26p as=0.26p pd=2.2u ps=2.2u

* hysteresis, on while hitb is high
* It must exceed the charge that hit can couple back into in when it falls (20 aF is 150 e-),
* so the trip current is set at about four and a half times the release current.
XM15H outd vdb nh vss sg13_lv_nmos w=1.3u l=2u ng=4 ad=0.16p as=0.23p pd=2.5u ps=3.8u
XMSW nh hitb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends numpix_disc
