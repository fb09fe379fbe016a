* numpix reset current replica

* The replica copies M6 of the nominal sample, so that IRESET can be read on the extracted core,
* whose devices lose their schematic names. Its current comes from the copies, never from the pixel.
* M6 alone is copied, with p5 taken from the pixel, because a copied M5 and M6 stack leaves its inner
* node to Newton at picoamps and made every transient six times slower.
* Each copy is a 1 S transconductor into 1 ohm rather than a voltage source, whose current Newton
* must converge to reltol; the function bench ran up to five times slower with voltage sources.

* copies of M6's node voltages
greset_vdd 0 reset_vdd vdd 0 1
rreset_vdd reset_vdd 0 1
greset_gate 0 reset_gate xcore.vrst 0 1
rreset_gate reset_gate 0 1
greset_p5 0 reset_p5 xcore.xrst.p5 0 1
rreset_p5 reset_p5 0 1
greset_in 0 reset_in in 0 1
rreset_in reset_in 0 1

* M6 as in numpix_rst
xreset_m6 reset_in reset_gate reset_p5 reset_vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
