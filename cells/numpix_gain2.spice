* Second gain stage

.subckt numpix_gain2 outa outb vdd vss vdb

* coupling from outa
* Bottom plate on outa, so its parasitic loads the driven node and not x. 1.3 um square (about
* 2.74 fF), enlarged from the smallest MIM to hold outa's share at x against x's drawn wiring load.
XCC x outa cap_cmim w=1.3u l=1.3u

* estimated wire loads on x, from the extracted core
cwire_x x vss 0.86f
cwire_xa x outa 0.88f

* input and load
XM12 outb x s12 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ minimum length: its halo keeps x near 0.1 V at ff_hot, inside w2's range
XMLIM s12 vdb vss vss sg13_lv_nmos w=3u l=4u ng=6 ad=0.36p as=0.48p pd=4.8u ps=6.4u rfmode={nqs}   $ three times IDB: caps the stage current in large hits, triode at rest
XM13 outb outb vdd vdd sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ W/L of M14 at a third of its area: outb pole

* rest-current sense: M16 against four 2 um units in series
XM16 w outb vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ copy of M14, the pair sets the offset
* The 2 um units run weaker than the 8 um diode when cold and stronger at ff_hot (4.5, 6.8,
* 5.9 and 9.6 nA at ss_cold, tt, ss_hot and ff_hot), which flattens the threshold over corners.
XM17a w vdb n17a vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM17b n17a vdb n17b vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM17c n17b vdb n17c vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM17d n17c vdb vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* inverter back to the restorer
XM20 w2 w n20 vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM21 w2 w2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ copy of M12, so w2 rests near x

* inverter current limit
* M20L holds the inverter to about 10 nA, three to five times M21's rest current, so w2 rises
* at most about 50 mV above its rest level. That bounds the restorer's pull-up and keeps x from
* overshooting after a hit. A 20 um M20L stopped Newton's operating point at ss_hot.
XM20L n20 pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=0.84p as=1.08p pd=11.4u ps=15.2u

* inverter floor
* 60 to 340 pA always flow in M21 and keep w2 from collapsing during a hit. The floor must stay
* well below the 1 nA that M21 carries at rest, or the loop runs out of range at ff_hot.
XM20F w2 pd vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* restorer
* MR (four segments) carries about a twelfth of MPR's current while x is above w2 (a hit),
* since its replica MRR sits on w2 too. Below w2 it conducts freely, so x recovers fast.
* That current, 0.7 to 1.3 pA from ss to tt, must exceed M12's gate leakage (up to 0.08 pA at
* tt), or x floats above w2 and the loop rails. A weaker restorer also stops Newton's operating point.
XMRa x gr r1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRb r1 gr r2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRc r2 gr r3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRd r3 gr w2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRR gr gr w2 vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=0.04p as=0.06p pd=1.2u ps=1.8u

* restorer bias, an eighth of IDB into MPD, 9 to 40 pA out of MPR from ss_cold to ff_hot
XMIS pd vdb nis1 vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMISb nis1 vdb nis2 vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMISc nis2 vdb nis3 vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMISd nis3 vdb vss vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD pd pd vdd vdd sg13_lv_pmos w=3u l=0.5u ng=4 ad=0.36p as=0.48p pd=4.8u ps=6.4u
XMPR gr pd vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends numpix_gain2
