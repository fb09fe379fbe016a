* numpix reset feedback
.subckt numpix_rst in outa vdd vss vfb vrst

* feedback device: minimum width for C_in, length for its threshold share
XM7 in vfb outa vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* IRESET source, 1:10 to the bank's ten-finger copy of M5 and M6
XM5 p5 vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* self-cascode on the same gate, minimum width: its drain loads in
XM6 in vrst p5 vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* feedback capacitance: the in to outa coupling of the extracted core (0.08 fF drawn in this cell,
* the rest from the amplifier and the core's wiring); M7 and M6 overlaps add about 0.09 fF more
cwire_f outa in 0.196f
.ends numpix_rst
