* Second gain stage

.subckt numpix_gain2 outa outb vdd vss

* input stack
* M12 is seven minimum-length segments in series. Their halo implant keeps the threshold high, so the
* stack stays in weak inversion at the baseline, where one long device of the same area draws tens of nA.
XM12a outb outa n12a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ W and L min: least current, high halo V_T
XM12b n12a outa n12b vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ 7 segments: 0.137 um2, 10.6 mV sigma
XM12c n12b outa n12c vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ 7 segments: 56 nA at 0.46 V
XM12d n12c outa n12d vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ an eighth loads outa past 1 fF
XM12e n12d outa n12e vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ segment as above
XM12f n12e outa n12f vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ segment as above
XM12g n12f outa vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ segment as above

* load diode
XM13 outb outb vdd vdd sg13_lv_pmos w=0.15u l=11.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ W/L 1/77: gain 3 at the trip; longer costs delay

.ends numpix_gain2
