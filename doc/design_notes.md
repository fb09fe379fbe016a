# numpix design notes

These notes keep the operating point of the input stage and every design failure met while the first
circuit was built, with its cause and fix. Figures come from the schematic with the kit's models, junction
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
not the process part. No choice of M2 and M3 alone closes the range at ff_hot; see the open items below.

The circuit as built (M2 0.15/8, M3 0.3/2 diode, cascode gate on M3's drain m) sits at the following point,
with the bench references (iref_bias 25 nA, iref_db 30 nA, iref_rst 1 nA) and C_det 2 fF on the schematic.
The figures are the function bench's operating-point prints (run: `signoff sim signoff/numpix.toml function
--corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at ireset_pa=10`); the headroom and the range are differences
of those prints, and the trip level comes from the threshold bench of the sign-off run.

| quantity | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| V(S1) (V) | 0.792 | 0.930 | 0.890 | 0.661 |
| headroom of MIB, vdd - V(S1) (V) | 0.407 | 0.149 | 0.189 | 0.658 |
| V(in) (V) | 0.392 | 0.466 | 0.473 | 0.346 |
| V(d) (V) | 0.597 | 0.740 | 0.642 | 0.431 |
| V(m) (V) | 0.301 | 0.370 | 0.333 | 0.224 |
| M1 V_SD (mV) | 195 | 189 | 247 | 230 |
| 5 kT/q (mV) | 129 | 118 | 148 | 148 |
| outa baseline (V) | 0.186 | 0.215 | 0.201 | 0.224 |
| knee, V(d) - V_DSsat(M4) (V) | 0.488 | 0.642 | 0.521 | 0.305 |
| knee - baseline (V) | 0.301 | 0.427 | 0.320 | 0.081 |
| trip level, from the threshold bench (V) | 0.460 | 0.562 | 0.520 | 0.345 |
| IBIAS (nA) | 247 | 222 | 230 | 269 |
| IRESET at 10 pA nominal (pA) | 9.87 | 9.65 | 9.80 | 14.08 |

M4's gate is tied to m, the drain of the level-shift diode M3. The drain of M1 then sits V_SG4 above m, so
M1's V_SD equals V_GS2 - V_SG4 and follows S1 in each pixel, its own mismatch included. This replaces the
vcasp replica of the plan of record: a replica in the bank only tracks the bank's devices.

## Block benches

Each block was first run on its own bench before the core was assembled (`make blocks`, tt). The mirror
bank gives 9.89 pA and 34.2 pA of reset current from 1 and 3.5 nA, and 247 nA of IBIAS. The amplifier with
its reset loop rests at in = 0.392 V and outa = 0.186 V; a 1200 e- hit takes outa to 0.732 V and the loop
brings it back to 0.186 V within 40 us. The injection capacitor is 2.150 fF, 13.4 e- per mV. Stage 2 with the
discriminator trips at outa = 0.459 V with a gain of 3.05 there and takes 108 ns from a step to 0.55 V to hit.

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

## Second circuit, not landed

A second circuit was built for the corners and mismatch and run on the schematic. It is not in the product,
because with it the threshold at tt, the leakage row at ss_hot and the start-up row at the slow corners fail,
and its stage-2 restorer fails review (design review, row 24). You should read it as the starting point of
the next attempt. Its blocks were:

| block | change |
|---|---|
| input stage | M3 four 0.15/8 um segments in strong inversion, gate on s1, under M2 (0.15/9 um); M4 0.4 um long; C_f 0.25 fF drawn |
| bank | vbp and vbn through ten weak pass devices in series (about 100 MOhm) into MOS capacitors; reset mirror of an nMOS 1:10 stage (0.15/40 um units, follower-driven input) and ten copies of M5/M6 driven by a pMOS follower; vfb from an amplifier that holds the sources of ten copies of M7 at vb, a follower of an M8 copy about 35 mV above M8's V_DSsat |
| stage 2 | outa AC-coupled through the smallest cap_cmim to x, the gate of M12 (0.3/0.5 um) into the diode M13 (0.3/0.6 um); a loop (M16 against M17, a current-limited inverter, a restorer of four minimum nMOS) holds M12 at iref_db/12; MLIM caps the current in large hits |
| discriminator | M14 0.5/1 um against IDB from the iref_db diode (2/2 um, four fingers), with a hysteresis sink switched by hitb (release at about 22 % of the trip current) |

Its figures, from `signoff sim signoff/numpix.toml BENCH --samples 0` on that netlist (schematic, 10 pA
unless named):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| IRESET at 10 / 35 pA (pA) | 9.82 / 34.64 | 9.73 / 34.51 | 9.72 / 34.58 | 9.94 / 35.78 |
| range, knee minus baseline (mV) | 338 | 395 | 341 | 238 |
| threshold (e-) | 343 | 283 | 355 | 459 |
| leakage shift (e-) | 10 | | 66 | 10 |
| speed, quasi-static (ns) | 51 | | | 83 |
| ENC at outb / at outa (e-) | 31.8 / 37.0 | | no operating point | 41.3 / 45.1 |
| phase margin at 10 / 35 pA (deg) | 117 / 112 | 119 / 113 | 119 / 114 | 119 / 115 |
| recovery after 2000 e- (us) | 31.5 | 32.3 | 32.1 | 29.4 |
| start-up (us) | 214 | fails | fails | 162 |
| power (uW) | 0.43 | | | 0.52 |

IRESET sigma was 8.6 % over 200 samples at tt (bank bench), and 20 samples at ss_cold all settled with M1
saturated and fired on 600 e-. At ss_hot Newton's operating point fails only when stage 2 is present; the
2 ms transient fallback leaves the stage-2 rest loop unsettled, which is what moves the ss_hot threshold with
leakage (a 20 ms fallback settles x to the same 0.1288 V with and without leakage). The same loop made the
operating point fail in 2 to 3 of 20 mismatch samples of the yield (with leakage) and stability benches at
ss_cold. The 360 e- case fired at tt and the slow corners at 10 pA only. The review of its plan (design
review, rows 24 to 29) found the restorer's strong direction reversed (x recovers in seconds at tt after a
2000 e- hit), too little hysteresis margin at 0 C and 1.32 V, M14 and M16 undersized for the sigma budget
at x, and no stability rows for the new loops.

A further pass on stage 2 and the discriminator of that circuit (no change to the bank or the input stage)
made Newton's operating point converge at every corner: the restorer carries a twelfth of its bias (0.7 to
1.3 pA, against up to 0.08 pA of M12's gate leakage into x), M12 and its copy M21 are 0.3/0.13 um so x stays
inside the loop's range at ff_hot, and every copy on the vdb line is built from the diode's own 0.5/8 um
finger. Its thresholds at 10 pA were 293, 289, 323 and 331 e- at tt, ss_cold, ss_hot and ff_hot, 333 and 377 e-
at 35 pA (tt, ff_hot), the leakage shift 8 e- at ss_hot, and the threshold sigma 18.8 e- over 19 samples at tt
(one more sample had no operating point). 360 e- still did not fire at ss_hot and ff_hot at 35 pA, and the
restorer's direction (design review, row 24) and its droop at ff_hot were not addressed, so this pass is not
landed either.

## Open items

- **ENC.** The integrated noise at outb is about 2.5 mV rms and the 10 e- gain there is 22 to 44 uV/e-, so the
  ENC is 57 e- at tt and 108 e- at ss_hot. At rest stage 2 carries about 50 pA, so outb's pole is near 30 kHz:
  the low-frequency noise at outa passes to outb, while a 10 e- pulse does not. A faster rest point needs more
  standby current in stage 2, which shortens the trip excursion that the leakage row relies on.
  Attempts at the ENC row so far: (1) the first circuit, 108.6 e- at ss_hot; (2) the second circuit
  (filtered bias lines, AC-coupled stage 2 resting at 2.5 nA), 31.8 e- at tt and 41.3 e- at ff_hot, with no
  operating point at ss_hot, not landed. MIB is then the largest contributor (4.0 mV of 6.8 mV at outb at tt);
  at ss_hot it sits at V_SD 0.17 V against a V_DSsat of 0.14 V, so it cannot be moved further into strong
  inversion without lowering s1.
- **Range at ff_hot.** The knee is 81 mV above the baseline at ff_hot, and the trip (0.345 V) is above the knee,
  so the charge gain at the trip drops to 0.52 mV/e- there and the threshold to 233 e-. The pixel still fires
  once per hit and the leakage shift is 16 e-.
- **IRESET at ff_hot** is 41 % above nominal, against the plan's 5 %. The second circuit's bank holds it within
  3 %; with IRESET at a true 10 pA the first circuit's leakage shift at ff_hot is 22 e- (design review, row 18),
  so the bank can only land together with a stage 2 that trips relative to the baseline or a larger range.
- **Non-quasi-static speed.** Not run in the sign-off: on the first circuit M13 and M14 take the speed to 195 to
  257 ns (design review, row 16).

## Threshold sigma by block

`make sigma-breakdown` runs the threshold bench at tt over 40 samples with mismatch on one block's devices
at a time (every other device of the blocks gets mm_ok=0; the kit's two inverters keep their mismatch in
every group). On the first circuit (run of 2026-12-22):

| block with mismatch | threshold sigma (e-) | share of the variance |
|---|---|---|
| numpix_bias (22 devices) | 21.3 | 56 % |
| numpix_gain2 (8 devices, M12 segments and M13) | 12.8 | 20 % |
| numpix_rst (M5, M6, M7) | 10.7 | 14 % |
| numpix_amp (6 devices) | 8.4 | 9 % |
| numpix_disc (M14, M15) | 3.0 | 1 % |
| quadrature sum | 28.5 | |

The sum is close to the 26.7 e- of the 200-sample run with every device mismatched. The bank dominates, through
the reset mirror (its 0.15/0.13 um segments spread IRESET by about 40 %) and the vfb replica, which set outa's
baseline one to one under an absolute trip. That is what the second circuit's matched bank and relative trip
aim at. The per-device split inside the bank was not run.

## Crossing corners

`make crossings` runs the speed, stability, start-up and power benches at five corners outside the sign-off set
(slow and cold at 1.32 V; fast and hot at 1.08 V; fast and cold; slow transistors with fast passives at 70 C;
fast transistors with slow passives at 70 C). On the first circuit (run of 2026-12-22):

| corner | speed (ns) | phase margin 10 / 35 pA (deg) | start-up (us) | power (uW) |
|---|---|---|---|---|
| ss, 1.32 V, 0 C | no hit | no crossing / 53.9 | 305.5 | 1.26 |
| ff, 1.08 V, 70 C | 101.9 | 85.5 / 57.8 | 52.9 | 0.39 |
| ff, 1.2 V, 0 C | 76.4 | 88.5 / 56.1 | 109.5 | 0.42 |
| ss, 1.08 V, 70 C, fast passives | 109.8 | 91.0 / 60.1 | 227.4 | 0.34 |
| ff, 1.32 V, 70 C, slow passives | 107.9 | 86.0 / 58.1 | 59.1 | 0.50 |

At slow, cold and 1.32 V Newton's operating point fails and the 2 ms transient fallback ends with outa at
0.935 V, in at 0.212 V and hit high, so the speed, power and 10 pA stability figures there are read from a
false state. From a supply ramp (the start-up bench) the same corner settles to outa at 0.218 V with hit low.
This case is listed in signoff/pending. Every other crossing meets its row.

## Simulator tolerance

A run with abstol and gmin ten times lower (1e-17 A, 1e-16 S; `make tolerance`) gave the same figures at tt:
tot_us 15.377 against 15.379 us, threshold 295 e-, leakage shift 18 e-.

## Input held by the loop

With iref_bias raised by 20 % (25 to 30 nA; `make loop-hold`), V(in) at tt moved from 0.392 V to 0.420 V and
V(S1) from 0.792 V to 0.829 V. No bench source biases the input node.
