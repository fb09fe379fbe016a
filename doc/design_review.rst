numpix design review
====================

The plan was reviewed before any circuit work, by reviewers who had only the requirements and the plan, and
fixed afterwards. A second reading of the plan added two cases on the benches. This table keeps each finding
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

Changes to the plan
-------------------

The first circuit changed two parts of the plan. Neither has had a separate review yet.

- M4's gate is tied to m, the drain of the level-shift diode M3, instead of a vcasp replica in the bank. M1's
  V_SD is then V_GS2 - V_SG4 in each pixel, its own mismatch included (190 to 250 mV over the corners).
- M5 and M6 share one gate line as a self-cascode, and the bank's diode is ten copies of the pair, because
  stacked pMOS diodes for two gate lines left no headroom at ss_cold.
