* Second gain stage

.subckt numpix_gain2 outa outb vdd vss vdb

* coupling from outa
* Bottom plate on outa, so its parasitic loads the driven node and not x.
XCC x outa cap_cmim w=1.14u l=1.15u

* input and load
XM12 outb x s12 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 1 fF on x; its offset, nulled by the loop, must stay within w2's range
XMLIM s12 vdb vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=0.72p as=0.96p pd=9.6u ps=12.8u   $ three times IDB: caps the stage current in large hits, triode at rest
XM13 outb outb vdd vdd sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ W/L of M14 at a third of its area: outb pole

* rest-current sense: M16 against a twelfth of the iref_db diode
XM16 w outb vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ copy of M14, the pair sets the offset
XM17a w vdb n17a vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM17b n17a vdb n17b vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM17c n17b vdb vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* inverter back to the restorer
XM20 w2 w n20 vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM21 w2 w2 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ copy of M12, so w2 rests at x

* inverter current limit
* M20L holds the inverter to about 10 nA, four times M12's rest current, so w2 rises at most
* about 50 mV above its rest level. That bounds the restorer's pull-up and keeps x from
* overshooting after a hit.
XM20L n20 pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=0.84p as=1.08p pd=11.4u ps=15.2u

* inverter floor
* About 0.5 nA always flows in M21, which lowers the loop gain and keeps w2 within about
* 50 mV of its rest level during a hit.
XM20F w2 pd vdd vdd sg13_lv_pmos w=0.4u l=0.5u ad=0.14p as=0.14p pd=1.5u ps=1.5u

* restorer
* MR (four segments) carries about a two-hundredth of MPR's current while x is above w2 (a hit),
* since its replica MRR sits on w2 too. Below w2 it conducts freely, so x recovers fast.
XMRa x gr r1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRb r1 gr r2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRc r2 gr r3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRd r3 gr w2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRR gr gr w2 vss sg13_lv_nmos w=7.5u l=0.13u ng=50 ad=0.6p as=0.64p pd=16u ps=17u

* restorer bias, 9 to 40 pA from ss_cold to ff_hot
XMIS pd vdb npd vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMISb npd vdb vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD pd pd vdd vdd sg13_lv_pmos w=3u l=0.5u ng=4 ad=0.36p as=0.48p pd=4.8u ps=6.4u
XMPR gr pd vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends numpix_gain2
