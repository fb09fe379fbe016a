numpix design review
====================

The plan was reviewed before any circuit work, by reviewers who had only the requirements and the plan, and
fixed afterwards. A second reading of the plan added two cases on the benches. Rows 14 to 23 come from the
review of the first circuit, and rows 24 to 29 from the review of the second circuit's plan, which was given
only the requirements, the plan and a page describing the changes. This table keeps each finding
with the fix and the test or run that covers it. "Not run yet" says why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Reset loop nearly undamped: two integrating nodes (in, outa) and no damping but outa's conductance;
       about 1 degree of margin at ss_cold and 35 pA, so a hit rings and can fire twice.
     - serious
     - Feedback capacitance C_f from outa to in (0.09 fF estimated coupling, plus the overlaps of M7 and M6).
     - Stability bench at 10 and 35 pA, C_det 0.5 and 2.0 fF, the worse printed: 55 degrees worst (ss_cold,
       35 pA). Function bench at both electrode sizes.
   * - 2
     - Charge gain floor of 0.5 mV/e- turns the 12 to 13 mV shift of V_GS7 under 3 pA of leakage into more
       than 20 e-.
     - serious
     - Gain at the trip of at least 0.8 mV/e-, set by C_f.
     - Leakage bench prints the gain at the trip beside the shift: 0.79 mV/e- at tt and 0.87 mV/e- at
       ss_hot, shift 18 e- at both; 0.52 mV/e- at ff_hot (range item in the design notes), shift 16 e-.
   * - 3
     - Threshold sigma budget left out the replica bias and the bias-set gain; about 42 e- in quadrature.
     - serious
     - Gain set by C_f; vfb replica of four fingers, each four times M7's length; M7 1 um long.
     - Threshold bench over 200 samples at tt. The per-device mismatch breakdown is not run yet: it belongs to
       the corners-and-mismatch work.
   * - 4
     - A 10 GOhm resistor across iref_rst adds 7 to 11 % to IRESET.
     - serious
     - References with 1 TOhm in parallel; IRESET printed wherever a reset current is named.
     - Function, leakage and recovery benches print ireset_meas_pa: 9.65 to 9.87 pA at 10 pA on tt and the
       slow corners, 14.1 pA at ff_hot (open, design notes).
   * - 5
     - Stage 2 offset budget (3 mV) conflicts with its 1 fF load limit.
     - moderate
     - Stage 2 takes a 15 e- share (about 12 mV at outa) with a small nMOS input: seven minimum-length
       segments, 0.9 fF at tt.
     - Threshold sigma over 200 samples at tt.
   * - 6
     - Benches hold the electrode at 2 fF, the best case for damping.
     - serious
     - Stability and function benches run 0.5 and 2.0 fF and keep the worse.
     - Stability and function rows.
   * - 7
     - ENC divided by a large-signal gain reads about 30 % low.
     - moderate
     - ENC gain from a 10 e- hit; the 100 and 300 e- gains printed beside it.
     - Noise bench at ss_hot: gains 23, 96 and 1063 uV/e- at outb.
   * - 8
     - No room at outa for the trip: the knee sits 0.15 to 0.3 V above the baseline while a 300 e- trip needs
       0.24 to 0.32 V, worst at ff_hot and the 70 C corners.
     - serious
     - Single long IBIASN sink; M7's gate on its own replica bias vfb; M4's gate on M3's drain so that M1's
       drain follows S1; operating point derived per corner first (design notes). Range is 0.30 to 0.43 V on
       tt and the slow corners, 81 mV at ff_hot (open).
     - Function bench prints V(s1), V(in), outa's baseline and the knee at every corner; the threshold and
       leakage benches print the trip level. Yield, function and leakage rows judge the outcome.
   * - 9
     - A pMOS stage-2 input cannot be biased at outa's 0.2 to 0.3 V without drawing microamps.
     - serious
     - nMOS input in weak inversion at outa's baseline into a long pMOS diode.
     - Power row: 0.41 uW at tt.
   * - 10
     - Hit comes out inverted with one inverter after a pMOS discriminator.
     - serious
     - Node signs fixed in every level (in -, outa +, outb -, outd +, hitb -, hit +); two sg13g2_inv_1.
     - Function bench's hit_ok requires hit low at rest and exactly one pulse in each hit window.
   * - 11
     - numpix_rst has no vss port, so LVS of the drawn core fails.
     - minor
     - vss is a port of numpix_rst.
     - Port list now; LVS not run yet: the core is not drawn.
   * - 12
     - The threshold bisection could redraw the mismatch at every reset, giving no sample's threshold and a
       sigma pulled low.
     - serious
     - The sign-off tool keeps a run's mismatch sample across alterparam and reset. The threshold bench
       repeats both final bracket ends after the search, so a redrawn sample shows as a contradiction.
     - ``make brackets``, run in CI: four samples bisected from brackets starting at 0 and 37 e- agree within
       1 e- (281/280, 273/272, 275/276, 323/324 e-).
   * - 13
     - The start-up bench took outa's level at the end of the record as final, so a pixel stuck with outa
       high and hit high passed.
     - serious
     - Settling is measured against outa's operating point at the same corner, the record runs to 2.5 ms, and
       hit high or outa off its operating point at the end fails the run.
     - Start-up row: 55 to 302 us.
   * - 14
     - ENC set by the mirror bank's noise: the IBIAS diodes' noise rides unfiltered gate lines into MIB and
       M8 (46 mV rms at outa at tt, ENC at outa alone 54 e-).
     - serious
     - vbp and vbn filtered by ten weak pass devices into a MOS capacitor; the bank's share of the noise
       power at outa fell to 14 % (ss_hot) and 20 % (tt) on an earlier pass of the second circuit.
     - Noise bench prints the ENC at outa beside the ENC at outb and the five largest contributors at outb:
       35.2 e- at outb and 35.4 e- at outa at ss_hot on the extracted core (34.9 and 39.1 e- on the
       schematic, where the largest bank device was fifth).
   * - 15
     - Stage 2 rests at about 50 pA, so outb's pole is a few kHz to 30 kHz and a 10 e- pulse does not pass
       (ENC 109 e- at ss_hot).
     - serious
     - Stage 2 AC-coupled from outa, resting at about 5 nA; outa to outb passes 186 kHz to 4.1 MHz at tt.
     - ENC row at ss_hot on the extracted core: 35.2 e-.
   * - 16
     - With the non-quasi-static model on M13 and M14 the speed is 195 to 257 ns.
     - serious
     - Stage 2's signal devices are 1 um or shorter. The speed bench starts from a supply ramp, so that the
       non-quasi-static channel charge starts consistent (design notes, failure 28), and runs rfmode=1 on
       M2, M3, M8, MLIM and the M15 sinks.
     - Speed row at every corner on the extracted core, with the switch on its 16 long signal-path
       devices: 60.4 to 70.1 ns (37.5 to 45.2 ns on the schematic).
   * - 17
     - IRESET spreads about 40 % from pixel to pixel; with 3 pA of leakage one pixel in 200 sticks with hit
       high.
     - serious
     - Matched bank: 8.6 % sigma of IRESET over 200 samples at tt (bank bench).
     - Project row yield_leakage, 200 samples at ss_hot with 3 pA of leakage.
   * - 18
     - The bank leaks about 5 pA at ff_hot past its setting, so the leakage row ran at 14 pA.
     - serious
     - Bank with follower-driven mirror inputs: IRESET within 3 % of its setting at every corner at 10 and
       35 pA.
     - Leakage, function and recovery benches print ireset_meas_pa from a replica of M6: 9.68 to 9.93 pA
       at 10 pA on the extracted core, and 34.5 to 37.1 pA at 35 pA, 6.0 % high at ff_hot (open).
   * - 19
     - Phase margin under 45 degrees in 8 of 60 samples at ss_cold and 35 pA.
     - serious
     - Input stage with a drawn C_f of 0.2 fF and the matched bank: 83.7 to 114.4 degrees at every corner
       with the extracted wiring of in and outa as loads.
     - Project row stability_samples: 200 of 200 samples at ss_cold and 35 pA have 74.2 degrees or more.
   * - 20
     - The vfb replica does not track at ff_hot; range 81 mV there.
     - serious
     - M3 in strong inversion with its gate on s1, and vfb from a loop around copies of M7: 237 to 401 mV
       of range on the extracted core, against a trip about 120 mV above the baseline.
     - Function bench prints range_mv (knee minus baseline) at every corner.
   * - 21
     - Threshold moves -21 % to +23 % over process.
     - moderate
     - Trip relative to the pixel's own baseline, IDB and the stage-2 rest sink from one unit device.
     - Project row threshold_corners prints the threshold at every corner (no limit).
   * - 22
     - No hysteresis: 10 aF from hit to in gives a second pulse.
     - serious
     - Hysteresis switched by hitb, releasing near the baseline.
     - Project row function_cases: 20 aF from hit to in passes at every corner and reset current.
   * - 23
     - Function bench too thin, and an operating point reached only through the transient fallback.
     - moderate
     - Cases at 360 e- (1.2 times the nominal threshold) and 10000 e-, and with 20 aF from hit to in; a
       transient operating point fails the cases.
     - Project row function_cases at every corner, 10 and 35 pA: met, each reset current with its own
       iref_thr setting (row 32).
   * - 24
     - Second circuit, stage 2: the restorer's nMOS string conducts freely in the direction that pulls x
       down and only weakly in the direction that restores it, so after one 2000 e- hit x recovers in
       about 3.5 s at tt and 28 ms at ff_hot, a hit train lowers x and raises the threshold by hundreds
       of e-, and at power-up x charges in the weak direction for 13 ms to 35 s.
     - serious
     - A rectifying restorer: while x is above w2 it carries a twelfth of its bias (0.7 to 1.3 pA), below
       w2 it conducts freely, so the strong direction restores x. This replaced the charge pump proposed
       in review because it needs no switch.
     - Recovery bench with two 2000 e- hits 200 us apart (project row recovery_repeat, x within 2 mV):
       x returns to within 1 uV at every corner; the start-up bench prints x's settling (73 to 526 us).
   * - 25
     - Second circuit, discriminator: the hysteresis in charge scales with temperature while the 20 aF
       kick-back (150 e- at 1.2 V, 165 e- at 1.32 V) does not, so at 0 C and 1.32 V the one-pulse margin is
       -10 to +14 e-.
     - moderate
     - Keep the hit-to-in coupling under 4 aF with a shield in the layout, and show three ENC of margin at
       ff, 0 C and 1.32 V with the extracted coupling.
     - The drawn core couples less than 1 aF from each of hit, hitb and outd to in (extraction). The
       20 aF case passes at the four sign-off corners.
   * - 26
     - Second circuit: the threshold sigma budget was not redone at x, where M14 and M16 reach the trip one
       to one; the pair gives 20 to 38 e- before the sinks.
     - moderate
     - Not resized: M14 and M16 stay 0.5/1 um, because the measured sigma meets the row.
     - Threshold sigma over 200 samples at tt: 23.7 e- on the extracted core.
   * - 27
     - Second circuit: the quasi-static speed figure does not hold on the 41 um M2/M3 path (f_T about 2 MHz).
     - moderate
     - The speed bench runs the non-quasi-static model on M2 and M3 (and on M8, MLIM and the M15 sinks),
       starting from a supply ramp.
     - Speed row: 37.5 ns at tt on the schematic against 39.7 ns quasi-static; 60.8 ns on the extracted
       core.
   * - 28
     - Second circuit: the bank's new loops (vfb amplifier, follower-driven mirror inputs, vb follower) and
       the stage-2 rest loop have no stability row; the nMOS 1:10 input has a pole near 24 kHz.
     - moderate
     - A Tian-probe row for each loop at ss_cold and ff_hot, at 10, 35 and 48 pA, and a step test for the
       rest loop.
     - Rest loop: the two-hit recovery case. The bank's loops have no margin bench yet (pending).
   * - 29
     - Second circuit: weak-inversion filter pass devices raise their resistance about 16 times at ss_cold,
       so vbp settles to 5 mV in 0.7 to 1.4 ms; the bank's 147 um2 of gate area is 65 % of the pitch.
     - minor
     - No bypass: from a supply ramp vbp settles in 15 to 45 us and vbn in 10 to 20 us at tt and at the
       five crossing corners, well inside the start-up limit. The pixel's area apart from the bank waits for the layout.
     - Start-up bench prints vbp_settle_us and vbn_settle_us.
   * - 32
     - Drawn core: all trip sinks copied the stage-2 reference, so iref_db did not set the threshold.
     - serious
     - M15H copies its own reference, iref_thr, while the release sink stays on iref_db.
     - Rows threshold_setting and threshold_35pa, function cases at 35 pA.
   * - 30
     - Drawn core: a 10 mV supply step moves outa by about 100 e-, and 50 mV fires.
     - serious
     - Not built yet: vbp to follow vdd.
     - Not run yet (open list, supply_step).
   * - 31
     - Drawn core: x droops during a hit, so the threshold rises over hit trains.
     - serious
     - Not built yet: a restorer that brings x back between hits.
     - Not run yet (open list, hit_train).
   * - 33
     - Plan: with every trip sink on iref_thr, a low setting latches hit high.
     - serious
     - Only M15H follows iref_thr, and the release sink stays on iref_db.
     - Function bench at 16 and 64 nA at every corner: hit_ok 1 at 16 nA everywhere; at 64 nA the 10 pA runs at
       ss_cold and ss_hot stopped (open list, threshold_range).
   * - 34
     - Plan: a weaker restorer leaves no current at ss_cold.
     - serious
     - Not built yet.
     - Not run yet (open list, hit_train).
   * - 35
     - Plan: a weaker restorer makes x settle in milliseconds after power-up.
     - serious
     - Not built yet: the start-up figure is to read x as well.
     - Not run yet (open list, hit_train).
   * - 36
     - Plan: the top of the threshold range runs into MLIM.
     - serious for the range
     - Not built yet: no range row.
     - Open list, threshold_range.


Changes to the plan
-------------------

The first circuit changed two parts of the plan. Neither has had a separate review yet.

- M4's gate is tied to m, the drain of the level-shift diode M3, instead of a vcasp replica in the bank. M1's
  V_SD is then V_GS2 - V_SG4 in each pixel, its own mismatch included (190 to 250 mV over the corners).
- M5 and M6 share one gate line as a self-cascode, and the bank's diode is ten copies of the pair, because
  stacked pMOS diodes for two gate lines left no headroom at ss_cold.

The second circuit changed five more parts of the plan, which were reviewed (rows 24 to 29): M3 in strong
inversion with its gate on s1 and C_f of 0.25 fF (about 0.40 mV/e-); stage 2 AC-coupled through the smallest
cap_cmim with a rest-current loop and a rectifying restorer, tripping relative to the pixel's own baseline; a
discriminator with hysteresis switched by hitb; filtered bias lines and follower-driven reset mirrors with a
vfb loop around copies of M7; and a speed bench that starts from a supply ramp with the non-quasi-static
model on the long devices. The design notes give the sizes and figures of each.

The drawn core changed two sizes of the second circuit, to bring the threshold on the extracted core back to
300 e- (design notes, design failure 31): C_f is a drawn coupling of 0.2 fF from outa to in, and the stage-2
MIM is 1.3 um square (2.74 fF). Every row of the specification now runs on the extracted core, except the
phase-margin rows, whose bench takes the blocks alone as schematics with the extracted wiring of in and outa.
These changes have not had a separate review.

The chip-level model added a part without changing a circuit: a real-number model whose figures come from
block benches of the schematics, compared at every corner with the extracted core's time over threshold at
1200 e- (row model_agreement) and held to the nominal threshold window at tt (row model_threshold). Its one
departure from a single transfer, a trip on the fast peak and a release on the slow output (design notes,
failure 33), has not had a separate review.

The core now has a fourth bench current, iref_thr, which feeds only the discriminator's trip unit (row 32).

