* numpix input amplifier
.subckt numpix_amp in outa vdd vss vbp vbn

* bias source: 8 fingers of the bank's pMOS diode, whose nMOS feed runs about 20 % high
XMIB s1 vbp vdd vdd sg13_lv_pmos w=1.6u l=2u ng=8 ad=0.30p as=0.37p pd=4.6u ps=5.6u

* input follower, own n-well on s1 (no body effect)
XM1 d in s1 s1 sg13_lv_pmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* M2 long and narrow: its V_GS must exceed V_SG4 by M1's saturation margin
XM2 d s1 m vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* M3 level-shift diode, raises s1 by about 0.3 V
XM3 m m vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* cascode gate on m, so d sits V_SG4 above m and tracks s1 in the pixel itself
XM4 outa m d s1 sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* IBIASN sink, mirrors the bank's 25 nA diode 1:1
XM8 outa vbn vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends numpix_amp
