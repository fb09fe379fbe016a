* numpix input amplifier
.subckt numpix_amp in outa vdd vss vbp vbn

* bias source: 8 fingers of the bank's pMOS diode, whose nMOS feed runs about 20 % high
XMIB s1 vbp vdd vdd sg13_lv_pmos w=1.6u l=2u ng=8 ad=0.30p as=0.37p pd=4.6u ps=5.6u

* input follower, own n-well on s1 (no body effect)
XM1 d in s1 s1 sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* common-source pair, both gates on s1
* M3 is a long narrow channel in strong inversion that sets V(s1) near its zero-temperature point, so
* s1 spreads about 0.1 V over the corners against 0.27 V for a stack of two diodes. It is drawn as four
* 8 um segments because the kit's non-quasi-static model stops the transient on 16 um and longer channels.
* rfmode follows nqs, a parameter of the bench (1 in the speed bench) rather than of the subcircuit,
* because the extracted core takes no parameters.
XM3a m s1 n3a vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u rfmode={nqs}
XM3b n3a s1 n3b vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u rfmode={nqs}
XM3c n3b s1 n3c vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u rfmode={nqs}
XM3d n3c s1 vss vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u rfmode={nqs}
* M2 rides on M3 and sets M1's V_SD = V_GS2 - V_SG4. It is long enough for 5 kT/q plus 70 mV at tt and
* ss_cold, because that V_SD spreads by about 20 mV sigma over mismatch in the core.
XM2 d s1 m vss sg13_lv_nmos w=0.15u l=9u ad=0.051p as=0.051p pd=0.98u ps=0.98u rfmode={nqs}

* cascode gate on m, so d sits V_SG4 above m and tracks s1 in the pixel itself
XM4 outa m d s1 sg13_lv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* IBIASN sink, mirrors the bank's 25 nA diode 1:1
XM8 outa vbn vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u rfmode={nqs}
.ends numpix_amp
