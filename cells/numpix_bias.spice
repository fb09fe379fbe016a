* numpix mirror bank
.subckt numpix_bias iref_bias iref_db iref_rst vdd vss vbp vfb vrst

* IBIASN reference, also the gate line of M8
XMNB iref_bias iref_bias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* IBIAS reference: 25 nA into the pMOS diode, 1:10 to MIB
XMNB2 vbp iref_bias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPB vbp vbp vdd vdd sg13_lv_pmos w=0.2u l=2u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* IDB reference diode, same size as M15
XMND iref_db iref_db vss vss sg13_lv_nmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset reference, first 1:10 stage
* Five minimum-length segments in series make each mirror device: their halo threshold keeps
* V_GS near 0.15 V at 1 nA on ff_hot, where a long device sits at V_GS = 0 and leaks past 100 pA.
XMNR1a iref_rst iref_rst nr1a vss sg13_lv_nmos w=1.5u l=0.13u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u
XMNR1b nr1a iref_rst nr1b vss sg13_lv_nmos w=1.5u l=0.13u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u
XMNR1c nr1b iref_rst nr1c vss sg13_lv_nmos w=1.5u l=0.13u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u
XMNR1d nr1c iref_rst nr1d vss sg13_lv_nmos w=1.5u l=0.13u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u
XMNR1e nr1d iref_rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u
XMNR2a xr iref_rst nr2a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNR2b nr2a iref_rst nr2b vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNR2c nr2b iref_rst nr2c vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNR2d nr2c iref_rst nr2d vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNR2e nr2d iref_rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* cascode gate on the diode: MNR2's drain follows MNR1's, which is below 4 U_T at ff_hot
XMNC vrst iref_rst xr vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* second 1:10 stage: ten copies of the M5, M6 self-cascode as the diode
XMPR1 vrst_mid vrst vdd vdd sg13_lv_pmos w=1.5u l=10u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u
XMPR2 vrst vrst vrst_mid vdd sg13_lv_pmos w=1.5u l=0.5u ng=10 ad=0.285p as=0.33p pd=5.3u ps=6.2u

* baseline reference for the vfb replica, about 4 nA
XMPVB vb vbp vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMVB vb vb vss vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* vfb replica: four fingers of M7's width, each four times its length
XM5R p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R vfb vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R vfb vfb vb vss sg13_lv_nmos w=0.6u l=4u ng=4 ad=0.114p as=0.159p pd=2.12u ps=2.86u
.ends numpix_bias
