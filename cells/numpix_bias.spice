* numpix mirror bank
.subckt numpix_bias iref_bias iref_db iref_thr iref_rst vdd vss vbp vbn vfb vrst

* take iref_bias into the IBIASN diode, whose gate bias_n stays free for other copies
XMGN iref_bias iref_bias bias_n vss sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMNB bias_n bias_n vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* filter vbn for M8
* Each pass device is a tenth of MGN and sees its V_GS, so the string is about 100 MOhm at every
* corner and still conducts while the supply ramps up.
XMRN1 mrn1 iref_bias bias_n vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN2 mrn2 iref_bias mrn1 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN3 mrn3 iref_bias mrn2 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN4 mrn4 iref_bias mrn3 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN5 mrn5 iref_bias mrn4 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN6 mrn6 iref_bias mrn5 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN7 mrn7 iref_bias mrn6 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN8 mrn8 iref_bias mrn7 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN9 mrn9 iref_bias mrn8 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN10 vbn iref_bias mrn9 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCN vss vbn vss vss sg13_lv_nmos w=2u l=3u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* mirror IBIAS for MIB through a pMOS diode, 1:8
XMNB2 gate_p bias_n vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMGP gate_p gate_p bias_p vdd sg13_lv_pmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPB bias_p bias_p vdd vdd sg13_lv_pmos w=0.175u l=2u ad=0.0595p as=0.0595p pd=1.03u ps=1.03u

* filter vbp, with its cap on vdd so that MIB starts off
XMRP1 mrp1 gate_p bias_p vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP2 mrp2 gate_p mrp1 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP3 mrp3 gate_p mrp2 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP4 mrp4 gate_p mrp3 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP5 mrp5 gate_p mrp4 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP6 mrp6 gate_p mrp5 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP7 mrp7 gate_p mrp6 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP8 mrp8 gate_p mrp7 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP9 mrp9 gate_p mrp8 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP10 vbp gate_p mrp9 vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCP vdd vbp vdd vdd sg13_lv_pmos w=3u l=3u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* stage-2 reference: the iref_db diode's node is the gate line of the stage-2 rest sink, the
* current limit, the restorer bias and the discriminator's release sink
* Two 0.5/8 um fingers. Every copy is built from the same unit, and the long channel keeps vdb
* above 0.11 V at ff_hot, so the copies stay within 5 % of their ratio at every corner.
XMDB iref_db iref_db vss vss sg13_lv_nmos w=1u l=8u ng=2 ad=0.12p as=0.18p pd=1.6u ps=2.4u

* threshold reference, the gate line of the discriminator's trip unit
XMTH iref_thr iref_thr vss vss sg13_lv_nmos w=1u l=8u ng=2 ad=0.12p as=0.18p pd=1.6u ps=2.4u   $ same unit as MDB

* sink iref_rst in two long units
* Long nMOS carry about 1 nA at V_GS = 0 on ff_hot, so the input cannot be a diode. A follower
* drives gate_r instead, and MCI, fifty M7 widths on vfb, holds the input's drain near obr's level,
* because the string's current depends on its drain voltage by 3 to 5 %. MNL has its gate on vss
* and only conducts at ff_hot, where the follower would otherwise starve. MCR makes iref_rst the
* loop's dominant pole.
XMNI1 xi gate_r vss vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNI2 xi gate_r vss vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNF1 mnf1 iref_rst gate_r vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNF2 mnf2 iref_rst mnf1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNF3 vdd iref_rst mnf2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNL gate_r vss vss vss sg13_lv_nmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMCI iref_rst vfb xi vss sg13_lv_nmos w=7.5u l=1u ad=2.55p as=2.55p pd=15.7u ps=15.7u
XMNS gate_r gate_r vss vss sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCR vss iref_rst vss vss sg13_lv_nmos w=2u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* divide by 10 in a string of five input units
XMNO1 mno1 gate_r vss vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNO2 mno2 gate_r mno1 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNO3 mno3 gate_r mno2 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNO4 mno4 gate_r mno3 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNO5 obr gate_r mno4 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* pass the string current through ten copies of M7, sources on obr
* MCY holds their drains near in's level (about 0.3 V). With yr above 1 V their gate-drain leakage
* would add several percent to IRESET at ff_hot.
XMCY yr iref_bias y7 vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R1 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R2 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R3 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R4 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R5 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R6 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R7 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R8 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R9 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7R10 y7 vfb obr vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* source the string current from ten copies of the pixel's M5 and M6
XM5R1 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R2 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R3 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R4 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R5 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R6 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R7 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R8 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R9 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5R10 p5r vrst vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R1 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R2 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R3 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R4 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R5 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R6 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R7 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R8 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R9 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM6R10 yr vrst p5r vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* drive vrst
* At ff_hot the copies run at V_SG near 40 mV, so a diode would leave them in the linear
* region. A follower keeps their drain yr a long pMOS V_SG below vrst instead. Its load MLB
* hangs on bias_p, not on vrst, so that the loop has no state without current. MCL is off at
* rest; it clamps yr below vrst, without which the operating point often fails to converge.
XMCL vrst vrst yr vdd sg13_lv_pmos w=0.3u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMLS vss yr vrst vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMLB vrst bias_p vdd vdd sg13_lv_pmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ a few nA: the follower's pole sits well above the loop's crossover

* dominant pole of the vrst loop
* A MIM capacitor, because the gate current of a MOS capacitor on yr is a sizeable part of the
* 100 pA string current (IRESET 35 % high at tt with a 1/2 um nMOS).
XCYR yr vss cap_cmim w=2u l=2u

* set outa's baseline vb about 35 mV above M8's V_DSsat
* MVB follows MNB, a copy of M8, at 24 times its W/L and a fortieth of its current, so vb is
* near U_T ln(1000) and tracks V_DSsat over temperature.
XMVB vdd bias_n vb vss sg13_lv_nmos w=1.8u l=1u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XMVS vb bias_n vs1 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMVS2 vs1 bias_n vss vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* drive vfb so that obr sits at vb
XMOT ot bias_p vdd vdd sg13_lv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMOA da vb ot vdd sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMOB vfb obr ot vdd sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMOC da da vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMOD vfb da vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends numpix_bias
