* Current discriminator

.subckt numpix_disc outb outd vdd vss vdb

* mirror of the stage 2 load
XM14 outd outb vdd vdd sg13_lv_pmos w=0.15u l=19u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ W/L 0.6 of M13: 30 nA out while M13 carries 56 nA

* threshold sink
XM15 outd vdb vss vss sg13_lv_nmos w=0.3u l=6u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 1.8 um2 to match the bank diode; vdb is quiet, so length costs no speed

.ends numpix_disc
