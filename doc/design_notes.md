# numpix design notes

These notes keep the operating point of the input stage and every design failure met while the two
circuits were built, with its cause and fix. The product is the second circuit, built for the corners and
mismatch; the first circuit is kept here only where its failures explain a choice. Figures come from the schematic with the kit's models, junction
areas and the estimated wire loads; each names the run that made it.

## Input-stage operating point

The point was derived per corner before the rest was sized, from the kit's models with body effect
included. The first derivation swept the M2/M3 stack alone at 225 nA from an ideal current source, in a
sizing deck that was run once and is not kept in the repository:

| M2 (W/L, um) | M3 (W/L, um) | V(S1) tt | ss_cold | ss_hot | ff_hot | spread |
|---|---|---|---|---|---|---|
| 0.5/1 | 0.5/1 (diode) | 0.57 | 0.73 | 0.62 | 0.39 | 0.33 |
| 0.15/2 | 0.15/2 | 0.71 | 0.90 | 0.84 | 0.50 | 0.41 |
| 0.15/8 | 0.15/8 | 0.96 | 1.12 | 1.11 | 0.79 | 0.33 |
| 2/0.5 | 0.15/12 | 0.79 | 0.94 | 0.89 | 0.63 | 0.31 |

Every choice spreads V(S1) by 0.31 to 0.41 V from ss_cold to ff_hot, against the 0.2 V that the range budget
assumed. The spread is mostly the process shift of the lv nMOS threshold, which reaches S1 through both M2
and M3. Long, narrow devices flatten the temperature part (near their zero-temperature-coefficient point) but
not the process part. No choice of M2 and M3 alone closes the range at ff_hot. The second circuit therefore puts M3's gate on s1
instead of making it a diode (design failure 11).

In the circuit as built, M3 is four 0.15/8 um segments in series, in strong inversion with its gate on s1,
under M2 (0.15/9 um). M4 (2/0.4 um) has its gate on M3's drain m, so the drain of M1 sits V_SG4 above m and
M1's V_SD equals V_GS2 - V_SG4 in each pixel, its own mismatch included. This replaces the vcasp replica of
the plan of record, because a replica in the bank only tracks the bank's devices. The point below is with
the bench references (iref_bias 25 nA, iref_db 30 nA, iref_rst 1 nA) and C_det 2 fF on the schematic. The
figures are the function bench's operating-point prints (runs of 2026-12-23: `signoff sim
signoff/numpix.toml function --corner CORNER --samples 0`); the headroom is a difference of those prints.

| quantity | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| V(S1) (V) | 0.804 | 0.826 | 0.910 | 0.801 |
| headroom of MIB, vdd - V(S1) (V) | 0.396 | 0.254 | 0.170 | 0.519 |
| V(in) (V) | 0.402 | 0.360 | 0.491 | 0.486 |
| V(d) (V) | 0.593 | 0.631 | 0.643 | 0.543 |
| V(m) (V) | 0.293 | 0.261 | 0.328 | 0.327 |
| M1 V_SD (mV) | 210 | 194 | 267 | 258 |
| 5 kT/q (mV) | 129 | 118 | 148 | 148 |
| outa baseline (V) | 0.148 | 0.140 | 0.182 | 0.182 |
| knee, V(d) - V_DSsat(M4) (V) | 0.486 | 0.535 | 0.524 | 0.420 |
| knee - baseline (mV) | 338 | 395 | 341 | 238 |
| IBIAS (nA) | 256 | 228 | 242 | 275 |
| IRESET at 10 pA nominal (pA) | 9.82 | 9.73 | 9.72 | 9.94 |
| IRESET at 35 pA nominal (pA) | 34.64 | 34.51 | 34.58 | 35.78 |

The trip is relative to outa's own baseline (stage 2 is AC-coupled). At tt it is 118 mV above the baseline
in the threshold bench, so the 238 mV of range at ff_hot still leaves about 100 mV to the knee.

## Block benches

`make blocks` runs each block's own bench at tt (run of 2026-12-23). With the pixel loads on every line, the
mirror bank gives 9.82 and 34.64 pA of reset current from 1 and 3.5 nA (-1.8 and -1.0 %), 256 nA of IBIAS and
24.2 nA of IBIASN, and holds outa's baseline at 147 mV, 32 mV above M8's V_DSsat; the bank draws 90 nA. The
injection capacitor is 2.150 fF, 13.4 e- per mV. At rest M12 carries 5.2 nA and the restorer 0.04 pA, and x
sits at 0.261 V. From outa to outb stage 2 passes 186 kHz to 4.1 MHz (its high-pass is the rest loop), and
on a slow ramp of outa the discriminator trips 130 mV above the baseline and releases 5.6 mV above it.

## Design failures

1. **M1 in triode with a wide M2.** With M2 at 2/0.5 um, V_GS2 (0.28 V) was below V_SG4 (0.32 V), and the
   tap on m left M1 with 4 mV across it. The op then settled with in near 0 V. Fix: M2 long and narrow
   (0.15/8 um), so that V_GS2 - V_SG4 is 190 to 250 mV at every corner.
2. **Reset mirror at 1:6.9 instead of 1:10.** At 100 pA a finger the nMOS diode's V_GS is only 40 mV at tt,
   below 4 U_T, so the diode did not saturate while its partner did. Fix: a cascode MNC, gate on the diode,
   holds MNR2's drain at the diode's level (9.86 pA at tt).
3. **IRESET of 122 pA at ff_hot.** The long lv nMOS conducts about 100 pA a finger at V_GS = 0 at ff_hot, so the
   first mirror stage had no control left. Fix: each first-stage device is five minimum-length segments in
   series, whose halo threshold keeps V_GS near 0.15 V at 1 nA. IRESET at ff_hot is now 14.1 pA; the remaining
   error is the pMOS diode, whose V_SG is 55 mV there (open item below).
4. **No operating point at ss_cold.** The stacked pMOS diodes for vrst and vrstc needed about 1 V of the
   1.08 V supply. Fix: M5 and M6 share one gate as a self-cascode, and the bank's diode is ten copies of the
   same pair.
5. **IBIAS 22 % high.** MNB2 copies 25 nA with 0.6 V more V_DS than its diode, and the 4 um nMOS still shows
   enough output conductance for 31 nA. Fix: MIB has 8 fingers of the pMOS diode instead of 10 (247 nA at tt).
6. **vfb replica off by the narrow-width effect.** A single 0.6 um finger does not match M7's 0.15 um width.
   Fix: M7R is four 0.15 um fingers, each four times M7's length.
7. **Charge gain 0.56 mV/e- with C_f = 0.2 fF.** M7's and M6's overlaps add about 0.09 fF from outa to in, and
   the threshold came out at 487 e-. Fix: C_f = 0.09 fF; the gain at the trip is 0.92 mV/e- at tt and the
   nominal threshold 295 e- at iref_db = 30 nA. The phase margin at 35 pA fell from 76 to 57 degrees.
8. **Operating point not found in some slow-corner mismatch samples.** Gmin and source stepping fail on the
   picoamp loop in about one ss_cold sample in four, and ngspice's default transient operating point (10 us)
   leaves such a sample firing, which read as a lost pixel: 7 of 24 at first. A 1 ms power-up transient of the
   same samples settled with M1 saturated. A 2 ms fallback (`optran 1 1 1 2u 2m 0`, now in the sign-off
   configuration) still stopped in one sample of 200 with "timestep too small" at node vdd, and powering each
   sample up from 0 V stopped as often during the ramp and took 6.5 minutes for 200 samples. Fix: the yield
   bench ties every node to ground through 10 TOhm (`option rshunt=1e13`), after which every ss_cold operating
   point of 200 converged without the fallback. That shunt takes about 1 % of the reset current (time over
   threshold 15.59 against 15.38 us at tt), so it is kept out of the other benches. The yield bench takes M1's
   V_SD from the settled quiet period rather than from a separate operating point, and every bench supply has
   1 pF of grid decoupling behind its 10 ohm.
9. **Bench comparisons read as redirections.** In an ngspice control block, `>` and `<` redirect output, so
   `let fired = peak > half` wrote a file and kept the peak. Fix: every comparison uses `gt` and `lt`.
10. **Stage 2 and discriminator slower than their 70 ns share.** M13 must be long for a voltage gain of 3 at
    the trip, and the block bench gives 108 ns from outa to hit at tt. The whole chain still meets the speed
    row on the schematic (87 to 114 ns). With the kit's non-quasi-static model switched on for M13 and M14
    the block bench gives 365 ns; the sign-off runs use the quasi-static model that the kit selects by default.

### Failures of the second circuit

These failures were met while the bank, the input stage and stage 2 were redesigned for the corners and
mismatch (next section). Each was seen on a block bench or a `signoff sim` run of the schematic.

11. **V(s1) spread of 0.22 V or more with a diode M3.** With M3 as a diode under M2, both nMOS thresholds
    and the body effect add at s1, so no sizing gave the range at ff_hot and the headroom at ss_cold
    together (best: 0.199 V of range at ff_hot with 0.134 V of headroom at ss_cold). A pMOS diode spread
    s1 by 0.31 V. Fix: M3's gate on s1, long, narrow and in strong inversion, near its zero-temperature
    point (s1 spreads 0.10 V).
12. **Non-quasi-static transient stops on long channels.** With rfmode=1 a single 32 um channel (and a
    16 um one at the hot corners) stops the transient. Fix: M3 as four 8 um segments. In the whole core
    the non-quasi-static model still stops the transient at its first step, because its channels start
    empty and draw milliamperes for picoseconds, which knocks the picoamp loop; a bench that held the
    amplifier's nodes for 1 us with ideal switches then failed its operating point. The speed bench
    therefore runs the quasi-static model (open item).
13. **M1's V_SD spread 17 to 22 mV sigma in the core.** IBIAS mismatch moves V_SD three times as much as
    any other device (30 mV for 10 mV of MIB's gate). Fix for now: M2 lengthened from 6 to 9 um, which
    costs 12 mV of range at ff_hot; larger IBIAS mirrors are the real fix.
14. **Long nMOS diode in the reset mirror at ff_hot.** Long lv nMOS conduct about 1 nA at V_GS = 0 there,
    so a diode-connected input cannot set 1 nA. Fix: two 0.15/40 um input units driven by a follower.
15. **pMOS diode of the second reset stage in its linear region at ff_hot** (V_SG 40 mV). Fix: vrst driven
    by a pMOS follower so the copies' drains sit a long pMOS V_SG below vrst.
16. **Zero-current state in the vrst follower** with a self-biased load. Fix: the load's gate on bias_p.
17. **Reset string 2 to 5 % low**, from its drain-voltage dependence even at L = 40 um. Fix: a cascode on
    vfb holds the input's drain near the output string's drain.
18. **vfb amplifier offset of 20 mV** from about 0.65 nA of gate tunnelling in a pMOS capacitor at 1.1 V.
    Fix: the capacitor removed.
19. **Gate-current shot noise on the 100 MOhm vbp line** (8.9 mV each at outa from two devices whose gates
    hung on it). Fix: their gates moved to bias_p.
20. **IRESET 8 % high at ff_hot** from gate-drain leakage of the M7 copies at 1.07 V. Fix: a cascode holds
    their drains near 0.3 V.
21. **Operating point of the bank fails in some corners** (Newton, then a transient fallback to an all-zero
    state). Fix so far: a clamp on the vrst follower node and a slower reset input loop; the convergence
    is still narrow (open item).
22. **pMOS restorer for stage 2** held x about 80 mV high, because its junction leakage beat its off
    current. Fix: an nMOS restorer, whose junction pulls the same way as its weak direction.
23. **Plain nMOS restorer** gave a 544 kHz high-pass at tt (the loop gain multiplied its conductance).
    Fix: a replica bias at 1/200 and a floor current in the inverter.
24. **Unlimited inverter in the stage-2 loop** drew 3.2 uA at ss_cold and held x 70 mV high for 0.7 ms
    after a hit. Fix: a current limit from the pd line; a limit in M21's leg or driven from outb made a
    latched-off state.
25. **Hysteresis at 25 % of IDB** gave six or seven pulses with 20 aF from hit to in, because 20 aF at
    1.2 V kicks about 150 e- back into in. Fix: hysteresis of about 78 %, so hit releases near the
    baseline.
26. **Restorer held during hits** (switched by hitb): the operating point settled fired in 4 of 12
    samples. Fix: no hold; the restorer's weak direction limits the droop instead.
27. **Stage-2 loop range of +-30 mV with a minimum M12**: the loop saturated and the trip spread 33 mV.
    Fix: M12 0.3/0.5 um and a +-50 mV range (12.4 mV of spread).
28. **Non-quasi-static transient from an operating point.** The operating point leaves the kit's
    non-quasi-static channel charge empty, so the first step of a transient starts away from it. On one
    0.15/8 um nMOS with a 1 MOhm load the drain stood at 1.10 V 10 ns into the transient against 0.968 V
    at DC, and settled only after about 1 us; in the core the first step stopped with "timestep too
    small". Fix: the speed bench starts from a 0 V supply ramp (uic), lets the front end settle for
    800 us and then measures the hit, with rfmode=1 on every signal-path device longer than 2 um (M2, M3,
    M8, MLIM and the M15 sinks). At tt the delay is 37.5 ns against 39.7 ns with the quasi-static model,
    and the ramp-started quasi-static run agrees with the old operating-point bench within 0.2 ns.
29. **No operating point in about 6 % of mismatch samples.** Newton, gmin and source stepping failed and
    the transient fallback ended in NaN at its first step: 12 of 200 threshold samples at tt, 34 of 400
    yield samples and 45 of 400 with 3 pA of leakage at the slow corners, 12 of 200 stability samples at
    ss_cold. Mismatch on no single block caused it alone, and a start near the nominal levels of the
    stage-2 loop's nodes was enough for most samples. Fix: the benches that start from an operating
    point start Newton from the nominal levels (`.nodeset`, a quadratic in vdd through ss_cold, tt and
    ff_hot, written by `make nodeset`). An average of the two slow corners at 1.08 V still left 4 ss_cold samples of 60 without a point, and
    with ss_cold's levels 2 of 400 yield samples still failed, one of them even from its own corner's
    exact levels. That sample settles normally from a supply ramp (x at 0.395 V, hit low). The transient
    fallback had stopped in NaN because of its 2 us steps: with 50 ns steps both samples reached their
    operating point and fired on 600 e-. After the vrst fix of failure 30, 2 of 200 stability samples at
    ss_cold and 35 pA still stopped with 50 ns steps; with 20 ns steps (`optran 1 1 1 20n 2m 0` in the
    sign-off configuration) they and the three yield samples that had failed all converged.
30. **vrst follower loop underdamped.** A 2 pA step into vrst rang with a period of about 12 us, each lobe
    0.4 to 0.5 times the one before (a damping of about 0.25) at tt. The follower MLS ran at about 1 nA
    from a 0.15/40 um load, so its pole at vrst (about 150 fF of gates) sat below the loop's crossover.
    Fix: MLB 0.15/4 um (about ten times the current) and a 2 x 2 um MIM capacitor on yr, which makes yr
    the dominant pole; the response no longer crosses its rest level. A 1/2 um nMOS capacitor on yr damped
    it as well, but its gate current raised IRESET by 35 % at tt and 1200 % at ff_hot, because the string
    on yr carries only 100 pA. The bank now draws 100 nA at tt, against the plan's first-cut budget of
    100 nA for the reference branches.
31. **Threshold of 481 e- on the extracted core** against 293 e- on the schematic (tt). The drawn C_f came out
    at 0.34 fF against the 0.25 fF estimate, 0.08 fF of it from outa's metal 2 riser beside in's end and
    from the core's wiring, and x carried 1.03 fF of wiring to nets other than outa (0.43 fF to vss,
    0.28 fF to iref_db, 0.14 fF to s12) against the 2.15 fF MIM, so the charge gain at the trip fell from
    0.40 to 0.29 mV/e-. Edited copies of the extracted netlist showed the sensitivities (about 9 e- per
    0.01 fF of C_f, 50 e- for the iref_db and vss loads on x). Fix: outa runs on metal 3 under in in the
    reset cell (0.196 fF from in to outa in the core), vdb's riser and lines moved away from x and outa
    (0.03 and 0.15 fF left), s12 joins MLIM on metal 1 under no x wiring, the x island is ringed with the
    bottom plate's metal 5, and the MIM is 1.3 um square (2.74 fF). The extracted threshold is 299 e- at
    tt. x still carries 0.86 fF to other nets, about 0.21 fF of it at the MIM's own edge.

## Second circuit

The second circuit was built for the corners and mismatch. Its blocks are:

| block | change from the first circuit |
|---|---|
| input stage | M3 four 0.15/8 um segments in strong inversion, gate on s1, under M2 (0.15/9 um); M4 0.4 um long; C_f drawn as a 0.2 fF coupling (0.25 fF before the layout, design failure 31) |
| bank | vbp and vbn through ten weak pass devices in series (about 100 MOhm) into MOS capacitors; reset mirror of an nMOS 1:10 stage (0.15/40 um units, follower-driven input) and ten copies of M5/M6 driven by a pMOS follower; vfb from an amplifier that holds the sources of ten copies of M7 at vb, a follower of an M8 copy about 35 mV above M8's V_DSsat |
| stage 2 | outa AC-coupled through a cap_cmim (the smallest one before the layout, now 1.3 um square) to x, the gate of M12 (0.3/0.13 um) into the diode M13 (0.3/0.6 um); a loop (M16 against M17, a current-limited inverter, a restorer of four minimum nMOS at a twelfth of its bias) holds M12 near its rest current; MLIM caps the current in large hits |
| discriminator | M14 0.5/1 um against a release sink on iref_db (0.5/8 um units) and a trip unit switched by hitb, a copy of iref_thr (design failure 37), so hit releases near the baseline |

The restorer rectifies. While x is above w2 (during a hit, when the rest loop pulls w2 down) it carries a
twelfth of its bias, 0.7 to 1.3 pA, so x droops by well under a millivolt over a 30 us pulse. Below w2 it
conducts freely, so x is back at rest as soon as the pulse ends. In the recovery bench x is at its rest level
within a microvolt after two 2000 e- hits 200 us apart at tt, and both pulses are 31.5 us long.

Its nominal figures, from `signoff sim signoff/numpix.toml BENCH --samples 0` on 2026-12-23 (schematic,
10 pA unless named). These runs came before the vrst follower fix of design failure 30, which draws about
10 nA more; the README gives the figures of the CI run after it (power 0.46 uW, start-up 264 us at ss_hot).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| function, 1200 e- pairs at 10 / 35 pA | met / met | met / met | met / met | met / met |
| threshold (e-) | 293 | | | |
| leakage shift at 70 C (e-) | 10 | | 8 | 8 |
| speed, non-quasi-static on the long devices (ns) | 37.5 | 37.5 | 39.8 | 45.2 |
| ENC at outb / at outa (e-) | | | 34.9 / 39.1 | |
| phase margin at 10 / 35 pA (deg) | 118.7 / 111.6 | 118.1 / 112.7 | 119 / 113.7 | 115.8 / 112.0 |
| recovery after 2000 e- (us) | 31.5 | | | |
| start-up (us) | 214 | 195 | 271 | |
| power (uW) | 0.44 | | | |

The speed figure with the quasi-static model is 39.7 ns at tt, so the long channels cost nothing
measurable there. At ss_hot the five largest noise contributors at outb are MIB (5.1 mV), M1 (1.9 mV), M8
(1.7 mV), M6 (1.3 mV) and the last pass device of the vbp filter (1.2 mV), out of 7.4 mV in all. Before the
threshold current (design failure 37) the 360 e- case did not fire at ss_hot and ff_hot at 35 pA, where the
threshold was 335, 367 and 377 e- at tt, ss_hot and ff_hot.

The bank's own loops close inside numpix_bias, so they are shown by a step bench (`bank_loops`) rather
than a loop-gain probe. Its row takes the overshoot of a current step into vfb, the ringing of a step into
vrst and the overshoot of gate_r after a 10 % step of iref_rst: 15 % worst (vfb at tt, 10 pA), against
20 % (a damping of about 0.46).

## Drawn core

`make layout` draws the core with layout/numpix_core.py, one KLayout script that places the kit's PCells
one at a time and two sg13g2_inv_1 from the kit's library, and wires them on metal 1 to 4 (the MIM
capacitors use metal 5 and TopMetal1). The bank sits on the left and the pixel cluster on the right: the
amplifier and the reset cell abut on in, the injection capacitor sits on the reset cell, and the
discriminator abuts stage 2's left edge so that M14 lines up with M13 and M16. Matched groups (the M2/M3
stack, M13 and M16, M14, the M7, M5 and M6 copies and the reset mirror units) are rows of equal stripes in
one orientation with dummies at the ends. In is kept inside the amplifier, reset and injection cells, and
outd, hitb and hit are about 20 um away from it.

| cell | size (um) | area (um2) |
|---|---|---|
| numpix_core | 67.95 x 31.90 | 2168 |
| pixel cluster without the bank | 21.95 x 27.77 | 610 |
| numpix_bias | 44.80 x 31.90 | 1429 |
| numpix_amp | 10.70 x 11.94 | 128 |
| numpix_gain2 | 12.45 x 11.64 | 145 |
| numpix_disc | 9.50 x 7.32 | 70 |
| numpix_rst | 2.87 x 11.94 | 34 |
| numpix_inj | 2.34 x 3.50 | 8 |

The core is nearly ten times the 15 um pitch, and the pixel cluster alone 2.7 times. signoff/numpix_core.toml
signs the core off: DRC, LVS against the schematics without their estimated wire loads (written by `make
layout` into build/lvs/), and extraction. Magic's extracted netlist has no rfmode, so `make layout` writes a
copy (layout/extracted_nqs.py) with the non-quasi-static switch on the 17 extracted devices that are longer
than 2 um and touch a signal net, the same devices as in the schematic.

Every row of signoff/numpix.toml runs on the extracted core, which is its listed leaf; the blocks stay
schematics for the stability and bank-loop benches, which take them alone, and those benches carry the
extracted wiring of in and outa (0.9 and 2.6 fF) as estimated loads. Before the layout was re-centred the
extracted threshold was 481 e- (design failure 31); it is now 299 e- at tt, and the README gives every row
from the CI run on the extracted core. The function, leakage and recovery benches print IRESET, IBIAS and
M4's knee from replicas of M6, MIB and M4 in the bench, driven by copies of the pixel's node voltages,
because the extracted devices lose their schematic names. On the nominal sample the replicas read the same
as the extracted devices (9.79031 pA for M6 at tt; MIB 255.992 against 255.994 nA for its eight extracted
fingers). They run on the nominal sample only, where those benches run.

Layout failures met while drawing, with their fixes, are kept short here: PCell implants of neighbouring
rows left pSD notches (one implant box now covers each row), a 0.175 um finger got no contacts from the
PCell (the script adds them), wire ends and via pads left metal notches (pads as wide as the wires, ends
extended by half a width), an ideal C_f line in the reset cell stopped LVS (the estimated wire loads are now
named cwire_ and left out of the LVS netlists), and the first join of the reset cell's outa ran under the
injection cell and raised the outa-to-in coupling to 0.455 fF (rerouted beside it). While the layout was re-centred
(design failure 31), lowering the reset cell's metal 2 outa more than 0.94 um under in shorted it to vfb's
via (outa now runs on metal 3), the join at M7's source left metal 2 and metal 3 notches (a metal 1 to 3
via stack), stage 2's vss plate over MLIM came 0.18 um from the wide w wire (lowered by 0.1 um), and the
reset cell's short metal 2 port piece broke the minimum area (the port is on metal 3). The bank's substrate
ties first ran only along its two side edges, which left the middle of its 40 um rows 21.4 um from a tie,
over the 20 um of the kit's latch-up rule LU.b for every part of n+ active outside the n-well. The kit's DRC
deck passed it, because it flags only a shape that lies wholly out of reach. A third tie row now runs under
vss_low from side tie to side tie; a KLayout script run by hand (not part of CI) found every part within
20 um of a tie after the change.

## Chip-level model

The model (model/numpix_model.sv) takes its figures from the blocks' schematics at each corner and is compared
with the extracted core at 1200 e- (the model bench, model/characterise.py, with its decks in benches/model/).
The datasheet describes its equations and ports. Failures met while it was built:

32. **Model 17 % short at ff_hot.** The first bench took the reset slope from M6's operating-point current
    (9.80 pA), and the extracted core's ToT at ff_hot was 15.5 us against 19.8 us at tt. About 1.2 pA more than
    M6 carries reaches the input node at ff_hot (the leakage of the devices on in is the likely source; it was
    not simulated on its own). Fix: the bench takes the reset current from how much later a 3000 e- hit is
    discharged than a 2000 e- one, at 100 mV above the baseline (11.0 pA at ff_hot, 10.0 pA at tt), and maps
    the discharge of the larger hit to the slow transfer with that current. The model is now 1.3 % short at
    ff_hot.
33. **Model threshold 236 e- at tt** against 299 e- on transistors, once the slow transfer was in. A fast hit
    peaks well below the slow transfer (152 against 185 mV at 300 e-): outa keeps rising for microseconds
    after the hit, about 6 mV/us at 1200 e-, which points to the bias lines recovering from the hit. Fix: the
    bench also records the peaks of sixteen fast hits, and the model trips on the charge whose fast hit
    reaches the trip level (294 e- at tt) while it releases on the slow transfer.
34. **Schematic-only slip refused by the sign-off.** A planted fault that changed M5 in the reset cell's
    schematic alone stopped the bench with "not an extraction of this cell", because the tool compares the
    extracted core with its schematic. Fix: the model's fault enters the estimated in-to-outa coupling
    (cwire_f, which the LVS netlists leave out) at twice its value, which moves the model's threshold to
    466 e- at tt and is caught by the model-threshold row.
35. **Model scan stalled after its first hit.** The scan bench waited for an output below 1 uV while the model
    stopped stepping once its charge was under 1e-3 e-, which leaves about 1.2 uV. Fix: the model zeroes its
    output when it goes idle and the bench waits for exactly zero.
36. **Release counted the chain's delay twice.** The release level is read where hit falls on a ramp, so it
    already holds the delay; the model also delayed hit's fall by 40 ns. The self-checking testbench caught
    it. Fix: only the trip waits for the delay.

The model's ToT is 0.6 to 0.7 us short of the extracted core's at tt from 600 to 1200 e- (6.6 % at 600 e-) and
within 2 % from 2000 to 10000 e-. At 20000 e- the core's ToT is 204.5 us against the model's 315.8 us, because
the input node is driven below its rest level far enough for part of the charge to leave through the
junctions (`make map` at commit 1846745). At ff_hot and 10000 e- the core's ToT is 76.7 us against
160.8 us at ss_hot: x droops by about 5 mV/us while hit is high there (a 10 us hold of a 300 mV step at outa in
the model's stage-2 deck took x from 330 to 280 mV), so the pulse ends while outa is still at its top. The
model gives 66.5 us (13.3 % short). This is the droop of the design review's finding 31, seen here on the ToT
of large hits; it is left to the restorer's redesign. The datasheet limits ToT as a charge measurement to
10000 e-. `make scurves` and `make map` at 1846745 gave the figures of the datasheet and took about
21 minutes together on 8 cores.

## Threshold current

37. **The threshold did not follow its bench current.** The trip sinks (M15a, M15b and the hysteresis unit
    M15H), the stage-2 rest sink, MIS and MLIM all copied the one iref_db diode, so the trip was a fixed ratio
    of the rest current and the drawn sizes held the threshold. On the extracted core at tt and 10 pA it was
    317, 299 and 289 e- at 15, 30 and 60 nA of iref_db, and no setting of any bench current brought the 35 pA
    threshold down from 365 e-, so the 360 e- case could not fire there. Fix: M15H, the unit that hitb
    switches, copies a fourth bench current, iref_thr, through its own diode MTH in the bank, while the
    release sink and stage 2 stay on iref_db. The trip is then the release sink plus iref_thr, and the release
    sink still sits about twice above the rest current, so hit falls at any setting. On the extracted core at
    tt the threshold is 233, 291 and 381 e- at 15, 30 and 60 nA (threshold_setting bench). The settings were
    chosen once at tt on the nominal sample with the threshold bench: 32 nA gives 299 e- at 10 pA and 15.5 nA
    gives 301 e- at 35 pA. The function bench with its cases then passes at every corner at both currents.
    M15H is one 1 um strip rather than two 0.5 um ones, because the gap between the vdb and vthr gates had to
    fit under the M14 row.
38. **One sample at tt fell back to the transient operating point at every bisection step.** With a Newton
    start level on iref_thr, mismatch sample 89 of the threshold bench failed Newton, gmin and source
    stepping and spent minutes in the 2 ms transient operating point at each of its eleven steps. Fix: no
    start level on iref_thr, whose diode Newton finds by itself. Every one of the 200 samples then converges
    from the levels at tt (operating points of the extracted core, run one by one).
39. **Two DRC spacing errors after the gate split.** Raising M15H by the gap between the two gate lines
    lifted the hysteresis switch and the hitb via to 0.15 um under the outd via, and the iref_thr riser's
    two via pads left a Metal2 notch. LVS passed, so only the sign-off's DRC found them. Fix: the switch sits
    0.16 um lower, still 0.22 um of poly clear of M15H, and one Metal2 plate covers both pads.
40. **A yield sample ran past the 30-minute limit.** After the DRC fix, Newton failed on yield sample 125 at
    ss_hot, whose neighbours in the drawing before it had converged, and its 2 ms transient operating
    point with 20 ns steps had not finished after 30 minutes, so the CI run stopped the yield bench. Newton
    on these samples stops at its 100-iteration limit near the solution: with 1000 iterations seven of the
    nine slow-corner samples that failed converge directly, sample 125 among them, and give the same hit
    level as the transient. Fix: itl1=1000 for every bench of the rows. Steps of 50 or 100 ns for the
    transient operating point were tried as well and stopped as too small at ss_cold.
41. **Model threshold 49 e- high at ff_hot.** MTH was listed as one 1 um finger and drawn as two 0.5 um
    fingers, which LVS merges, so the block benches' trip unit copied iref_thr at a different ratio from
    the drawn one. The model's threshold was 300, 296, 334 and 366 e- at tt, ss_cold, ss_hot and ff_hot
    against 297, 317, 351 and 317 e- on the extracted core (CI run of f508873). Fix: MTH listed as drawn,
    the unit of MDB. The model's threshold is then 294, 308, 342 and 334 e- (CI run of 1846745).

## Open items

- **ENC.** Attempts at the ENC row: (1) the first circuit, 108.6 e- at ss_hot, with stage 2 resting at about
  50 pA so that outb's pole was near 30 kHz and a 10 e- pulse did not pass; (2) an earlier pass of the second
  circuit, 31.8 e- at tt and 41.3 e- at ff_hot with no operating point at ss_hot; (3) the second circuit as
  landed, 34.9 e- at ss_hot on the schematic and 37.3 e- on the extracted core; after the layout was
  re-centred, 35.2 e- on the extracted core (the row's stretch limit is 25 e-). MIB is the largest
  contributor. At ss_hot it sits at a V_SD of 0.17 V against a V_DSsat of 0.14 V, so it cannot move further
  into strong inversion without lowering s1.
- **IRESET at ff_hot on the extracted core.** With 35 pA set, the function bench prints 37.11 pA at ff_hot
  (6.0 % high, against 35.61 pA on the schematic), so the bank's 5 % holds on the schematic but not on the
  drawn core at that one point. Operating points of both netlists at ff_hot put xi, the drain of the reset
  mirror's input pair, 16 mV lower on the extracted core (86.6 against 102.7 mV), which leaves that pair at
  under 3 U_T and moves vrst by 1.5 mV. MCI, which holds xi under vfb, is drawn as five 1.5 um fingers and
  listed as one 7.5 um finger, and at ff_hot, where its V_GS is negative, the kit's model gives the narrow
  fingers less current. On edited copies of the extracted netlist nine fingers (13.5 um) restore xi and give
  34.4 to 35.5 pA at 35 pA and 9.68 to 9.80 pA at 10 pA at the four corners, while a shorter channel does not
  help (0.5 um: 37.2 pA at ff_hot). The four extra fingers need room in the bank's follower row, which has
  about 2.9 um free beside MCI. Five 1.9 um fingers (9.5 um), as tall as the row allows under its iref_rst
  track and listed finger by finger, pass DRC and LVS and give 34.5 to 36.3 pA at 35 pA and 9.67 to 9.86 pA
  at 10 pA at the four corners (operating points of the extracted core). In the CI run of that change the
  start-up bench stopped at ss_cold with "timestep too small" at 254 us under its 50 ns steps; a run of the
  same deck by hand with a 20 ns cap finished (3.7 minutes). That change is not landed yet.
- **Top of the threshold setting.** At 64 nA of iref_thr (twice the 10 pA setting) the function bench stopped
  with "timestep too small" at 69.6 us, during the injected hit's pulse, at ss_cold and ss_hot with 10 pA. At
  16 nA every corner passes at both reset currents, and at 64 nA the other corners give one pulse per hit
  (`signoff sim signoff/numpix.toml function --at iref_thr_na=16,64` at 1846745). The stop has not been
  traced; the plan's range row, with the trip against MLIM's current, is not built.
- **Operating point.** Newton needs a start near the rest point (design failure 29).

## Threshold sigma by block

`make sigma-breakdown` runs the threshold bench at tt over 40 samples with mismatch on one block's devices
at a time (every other device of the blocks gets mm_ok=0; the kit's two inverters keep their mismatch in
every group). On the second circuit (runs of 2026-12-23; the amplifier and reset groups ran before the vrst
follower fix of design failure 30, the others after it):

| block with mismatch | threshold sigma (e-) | share of the variance |
|---|---|---|
| numpix_gain2 (23 devices) | 17.5 | 59 % |
| numpix_disc (5 devices) | 12.1 | 28 % |
| numpix_amp (9 devices) | 6.5 | 8 % |
| numpix_bias (84 devices) | 4.2 | 3 % |
| numpix_rst (M5, M6, M7) | 2.1 | 1 % |
| quadrature sum | 22.7 | |

The 200-sample run with every device mismatched gives 20.9 e-. With the trip relative to the pixel's own
baseline, the bank and the reset device no longer set the threshold; stage 2 and the discriminator do, as
the design review foresaw for M14 and M16 (row 26). Runs with mismatch on one device at a time
(`runs/sigma_breakdown.py --per-device --only ...`, 40 samples each) give M14 11.3 e-, M16 9.6 e-, M13 3.2 e-,
M12 2.2 e- and M21 1.7 e-. The pair that compares the stage-2 current against its rest sink and its trip
sink carries most of the spread, so the stretch row (20 e-) needs M14 and M16 larger, at the cost of outb's
pole (both are 0.5/1 um and load outb with about 3.5 fF each).

On the first circuit (run of 2026-12-22) the bank gave 21.3 e- of 28.5 e-, through the reset mirror and the
vfb replica, which set outa's baseline one to one under an absolute trip; stage 2 gave 12.8, the reset
device 10.7, the amplifier 8.4 and the discriminator 3.0 e-.

## Crossing corners

`make crossings` runs the speed, stability, start-up and power benches at five corners outside the sign-off set
(slow and cold at 1.32 V; fast and hot at 1.08 V; fast and cold; slow transistors with fast passives at 70 C;
fast transistors with slow passives at 70 C). On the second circuit (run of 2026-12-23):

| corner | speed (ns) | phase margin 10 / 35 pA (deg) | start-up of outa / x (us) | power (uW) |
|---|---|---|---|---|
| ss, 1.32 V, 0 C | 40.7 | 117.5 / 112.4 | 86 / 434 | 0.48 |
| ff, 1.08 V, 70 C | 41.4 | 115.7 / 111.9 | 122 / 121 | 0.42 |
| ff, 1.2 V, 0 C | 36.0 | 115.3 / 110.6 | 64 / 73 | 0.45 |
| ss, 1.08 V, 70 C, fast passives | 40.0 | 114.7 / 110.4 | 92 / 526 | 0.38 |
| ff, 1.32 V, 70 C, slow passives | 45.3 | 121.8 / 117.3 | 152 / 151 | 0.54 |

Every crossing meets its row. The slow, cold, 1.32 V case, where the first circuit's operating point ended in
a false state with hit high, now settles with hit low from the operating point and from the supply ramp. At
the slow corners x settles well after outa, because the restorer there carries under a picoampere; it is
still inside the 1 ms of the start-up row, which is judged on outa.

## Simulator tolerance

A run with abstol and gmin ten times lower (1e-17 A, 1e-16 S; `make tolerance`) gave the same figures at tt:
tot_us 15.377 against 15.379 us, threshold 295 e-, leakage shift 18 e-.

The transient benches cap their steps at 20 ns rather than at their print step (2 or 5 ns), which had set
ngspice's largest step. On the extracted core a threshold sample gave the same bracket (320 and 322 e-) in
7 s instead of 42 s, and a yield sample the same result with the hit 1 ns later in a quarter of the time; on
the schematic the function bench gave the same pulses and a time over threshold within 0.1 % in 46 s
instead of 470 s. A 50 ns cap on the function bench's 300 us run stopped with "timestep too small" at hit's
falling edge in two of eight runs on the extracted core, so that run uses 20 ns as well.

## Input held by the loop

With iref_bias raised by 20 % (25 to 30 nA; `make loop-hold`), V(in) at tt moved from 0.392 V to 0.420 V and
V(S1) from 0.792 V to 0.829 V. No bench source biases the input node.
