# numpix datasheet

numpix is a continuously active charge-sensing front end for one pixel of a monolithic vertex-detector sensor,
on IHP SG13G2 with the sg13_lv devices. It takes a collection electrode of under 2 fF and gives a digital hit
pulse whose width, the time over threshold (ToT), grows with the collected charge. The input node is held by the
pixel itself: an nMOS reset device carrying a picoamp current closes the loop from the amplifier's output back
to the electrode, so the input sits wherever the input device conducts its bias current in saturation. The same
current restores the baseline after a hit and absorbs the sensor's leakage. Nothing is trimmed.

A hit pulls the input down, the charge amplifier raises outa by about 0.5 mV/e-, stage 2 (AC-coupled through a
MIM capacitor) pulls outb down, and the current discriminator raises hit through two sg13g2_inv_1. The reset
current then discharges the feedback capacitance at a constant rate, so outa falls linearly and hit stays high
for about (Q - Q_release) / IRESET.

![Hits of 600 and 1200 e-](transient.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V; vss is the substrate |
| in | analog | collection electrode, under 2 fF |
| inj | analog | test injection through a 2.15 fF MIM (the extraction adds 0.34 fF of wiring from inj to in) |
| hit | output | high while the signal is over threshold |
| iref_bias | input current | 25 nA drawn from vdd: the amplifier's bias is 10 times this current |
| iref_db | input current | 30 nA drawn from vdd: stage 2's rest current and the discriminator's release sink |
| iref_thr | input current | drawn from vdd, sets the threshold (section Threshold): 32 nA at 10 pA, 15.5 nA at 35 pA for 300 e- |
| iref_rst | input current | 100 times the reset current: 1 nA for 10 pA, 3.5 nA for 35 pA |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| supply | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| electrode capacitance | 0.5 | 2 | 2 | fF |
| sensor leakage | 0 | | 3 | pA |
| reset current (iref_rst / 100) | 10 | 10 | 35 | pA |
| iref_bias | | 25 | | nA |
| iref_db | | 30 | | nA |
| iref_thr at 10 pA reset current | | 32 | | nA |
| iref_thr at 35 pA reset current | | 15.5 | | nA |

Every bench reference is a current source from vdd with at least 1 TOhm across it. A higher reset current
discharges outa for longer before the chain trips, so each reset current has its own iref_thr setting.

## Figures

Each figure gives its worst corner over the corners at which its row runs: all four, or the one corner that the
specification names (tt for supply power, threshold sigma and the nominal threshold; ss_hot for ENC). The four
are tt, ss_cold (ss, 1.08 V, 0 C), ss_hot (ss, 1.08 V, 70 C) and ff_hot (ff, 1.32 V, 70 C); a row that runs at
other corners names them in its corner column. Each figure also gives its source. "Extracted" is the drawn
core after Magic's extraction, with the kit's non-quasi-static model on its 16 long signal-path devices;
"model" is the real-number model described below.
Every figure comes from the CI run of commit 1846745 on a clean clone (2026-12-24), which re-runs each row,
except the area, which `make layout` reports.

| row | limit | figure | worst corner | source | run |
|---|---|---|---|---|---|
| function: one pulse per hit, none between, at 10 and 35 pA | 1 | 1 | every corner | extracted | CI, 1846745 |
| function cases: 360 e-, 10000 e-, 20 aF from hit to in, at 10 and 35 pA | 1 | 1 | every corner | extracted | CI, 1846745 |
| yield: 200 samples settle with M1 saturated, stay silent, fire on 600 e- within 1 us | at least 0.99 | 1.00 | ss_cold, ss_hot | extracted | CI, 1846745 |
| yield with 3 pA of leakage | at least 0.99 | 1.00 | ss_hot | extracted | CI, 1846745 |
| speed: 1200 e- to hit, also the drawn core's own row | at most 150 ns | 70.1 ns | ss_hot | extracted | CI, 1846745 |
| nominal threshold, iref_thr 32 nA | 285 to 315 e- | 297 e- | tt | extracted | CI, 1846745 |
| threshold at 35 pA, iref_thr 15.5 nA | 285 to 315 e- | 299 e- | tt | extracted | CI, 1846745 |
| threshold rise with iref_thr, the smaller of 16 to 32 and 32 to 64 nA | at least 2 e- | 60 e- | tt | extracted | CI, 1846745 |
| threshold over the corners (no limit) | | 297 to 351 e- | ss_hot | extracted | CI, 1846745 |
| threshold sigma, 200 samples | at most 35 e- (stretch 20) | 23.7 e- | tt | extracted | CI, 1846745 |
| ENC at the discriminator input | at most 40 e- (stretch 25) | 35.2 e- | ss_hot (the only corner run) | extracted | CI, 1846745 |
| leakage: threshold shift from 3 pA at 70 C, 10 pA | at most 20 e- | 12 e- | tt, ss_hot, ff_hot | extracted | CI, 1846745 |
| recovery after 2000 e- | at most 100 us | 32.6 us | ss_cold | extracted | CI, 1846745 |
| x back at rest after two 2000 e- hits 200 us apart (project row) | at most 2 mV | 0.0024 mV | ss_hot | extracted | CI, 1846745 |
| supply power, idle | at most 0.8 uW | 0.50 uW | tt (the only corner run; higher at ff_hot) | extracted | CI, 1846745 |
| phase margin of the reset loop, C_det 0.5 and 2 fF | at least 45 deg | 83.7 deg | ss_cold, 35 pA | blocks with extracted wiring loads | CI, 1846745 |
| phase margin in 200 samples at ss_cold, 35 pA (project row) | at least 0.99 with 45 deg | 1.00 | ss_cold | blocks with extracted wiring loads | CI, 1846745 |
| overshoot of the bank's loops after a current step (project row) | at most 20 % | 15.1 % | tt, 10 pA | blocks | CI, 1846745 |
| start-up from a 0 V supply ramp | at most 1000 us | 328 us | ss_hot | extracted | CI, 1846745 |
| model against transistors, ToT at 1200 e- | at most 10 % | 3.4 % | tt | model and extracted | CI, 1846745 |
| model threshold, nominal | 285 to 315 e- | 294 e- | tt | model | CI, 1846745 |
| core area against a 15 um pitch (stretch) | at most 225 um2 | 2168 um2 | | layout | `make layout` |

The stretch rows and the core area are missed, and the design notes give the attempts on the ENC. The
project's open list, `signoff/pending`, holds the reset current's accuracy at ff_hot and three parts that
are not built yet: the threshold range, a supply-step case and a hit-train case (known limits, below).

## Time over threshold

At 10 pA a hit stays high for about 16 ns for each electron above the release point. The ToT at 1200 e- is
19.8 us at tt, 20.0 us at ss_hot and 15.5 us at ff_hot on the extracted core. It is shorter at ff_hot because
about 1.2 pA more than the reset source carries reaches the input node there (11.0 pA in all against 9.8 pA
through M6), most likely the leakage of the devices on the input.

![ToT against charge](tot_charge.png)

| charge (e-) | 600 | 1200 | 2000 | 5000 | 10000 | 20000 |
|---|---|---|---|---|---|---|
| ToT, extracted core, tt (us) | 10.22 | 19.80 | 32.45 | 79.69 | 155.2 | 204.5 |
| ToT, model, tt (us) | 9.55 | 19.12 | 31.89 | 79.40 | 158.1 | 315.8 |
| difference | -6.6 % | -3.4 % | -1.7 % | -0.4 % | +1.9 % | +54 % |

The transistor and model figures of this section and of the S-curves below come from `make map`, `make
scurves` and `make plots` at commit 1846745, the commit of the CI run.

Above about 10000 e- the input node is pulled far enough below its rest level that part of the charge leaves
through the junctions of the input devices, so the transistors' ToT grows more slowly than the charge. The
model does not describe this. At ff_hot the stage-2 coupling node droops by about 5 mV/us while hit is high,
so a long pulse ends while outa is still at its top: at 10000 e- the extracted core gives 76.7 us at ff_hot
against 160.8 us at ss_hot, and the model 66.5 us (13.3 % short). Use ToT as a charge measurement up to
10000 e- at tt and the slow corners, and up to about 4000 e- at the fast, hot corner.

## Threshold

The threshold is set by iref_thr. The discriminator trips when stage 2's current exceeds a release sink, a
fixed copy of iref_db, plus a trip unit that copies iref_thr and is switched off while hit is high, so the
threshold rises with iref_thr and the trip unit's current is the hysteresis. A higher reset current
discharges outa for longer before the chain trips, so each reset current has its own setting, chosen at tt on
the nominal sample:

| reset current | iref_thr | threshold at tt, nominal sample |
|---|---|---|
| 10 pA | 32 nA | 297 e- |
| 35 pA | 15.5 nA | 299 e- |

The thresholds in this section come from the CI run of commit 1846745 unless named.

At 10 pA the threshold is 237, 297 and 393 e- at 16, 32 and 64 nA of iref_thr (tt, nominal sample).
Away from tt the threshold is untrimmed (threshold over the corners, under Figures). Keep iref_db at 30 nA,
because it sets stage 2's rest current and the release sink, which must stay above that rest current for
hit to fall again.

Over 200 mismatch samples at tt the threshold has a sigma of 23.7 e-. The histogram below is from the
200-sample run of `make scurves` at commit 1846745 (mean 300 e-, sigma 23.6 e-), in which the ENC at tt is
37.6 e-.

![Threshold histogram](threshold_histogram.png)

## Chip-level model

model/numpix_model.sv is a real-number SystemVerilog model of one pixel for matrix and readout simulation in
Icarus Verilog (`iverilog -g2012`). Its ports:

| port | type | function |
|---|---|---|
| power_on | input logic | supply up; low clears the pixel and holds hit low |
| inject | input logic | a rising edge deposits charge_e on the input |
| charge_e | input real | collected charge of the next hit, e- |
| enc_e | input real | input-referred noise, e- rms, drawn once per hit |
| leakage_pa | input real | sensor leakage, pA |
| threshold_shift_e | input real | the pixel's own threshold offset, e- |
| hit | output logic | high while over threshold |
| outa_mv | output real | amplifier output above its baseline, mV |

The model holds the collected charge and takes it back at the reset current less the leakage. The amplifier
follows the held charge with a first-order lag, and its output is the measured charge-to-output transfer,
whose gain rises towards the trip and falls past the knee. The discriminator trips on the peak that a fast hit
of the held charge reaches, and releases on the slow output. A fast hit peaks lower than the slow transfer
because the bias lines take a few microseconds to recover from the hit (152 against 185 mV at 300 e-, tt).
While hit is high the release level rises at the stage-2 restorer's droop rate. hit rises the chain's delay
after the trip.

The figures come from one file, named by the plusarg `+numpix_params=FILE`:

| name | meaning | tt | ss_hot | ff_hot |
|---|---|---|---|---|
| reset_pa | reset current at the input node, junction leakage included | 10.03 | 9.84 | 10.99 |
| tau_ns | amplifier lag | 52.7 | 60.6 | 68.0 |
| delay_ns | chain delay from the trip to hit | 43.1 | 49.7 | 44.5 |
| vtrip_mv | trip of stage 2 and the discriminator at outa, iref_thr at its 10 pA setting | 140.2 | 159.4 | 146.7 |
| vrelease_mv | release at outa, before the droop | 1.9 | 12.4 | -30.1 |
| droop_mv_per_us | rise of the release level while hit is high | 0.44 | 0.22 | 8.84 |
| step_ns | simulation step | 10 | 10 | 10 |
| transfer, peak | tables of output (mV) against charge (e-) | | | |

The model bench (`signoff sim signoff/numpix.toml model --corner CORNER`) writes this file in its run folder
at each corner. It simulates the amplifier with its reset loop and the bank (reset current, fast peaks, the
slow transfer from two discharged hits), and stage 2 with the discriminator and its inverters driven from a
source at outa (trip, release, droop and delay), all from the blocks' schematics with their estimated wire
loads. It then runs the model in Icarus and the whole extracted core at 1200 e-, and prints both ToTs.

The model against the extracted core at 1200 e- and 10 pA, nominal sample (CI run of commit 1846745):

| corner | ToT model (us) | ToT extracted core (us) | difference | model threshold (e-) | extracted threshold (e-) |
|---|---|---|---|---|---|
| tt | 19.12 | 19.80 | 3.4 % | 294 | 297 |
| ss_cold | 19.63 | 19.89 | 1.3 % | 308 | 317 |
| ss_hot | 19.49 | 20.00 | 2.6 % | 342 | 351 |
| ff_hot | 15.41 | 15.52 | 0.7 % | 334 | 317 |

The model's threshold follows the extracted core's over the corners within 17 e-. Its row holds the nominal
window at tt only.

## S-curves

`make scurves` scans each of the 200 pixels of a 200-sample threshold run on the model, with its threshold
offset from that run and the ENC of the noise bench, over its threshold plus and minus four ENC (17 charges, 50
hits each). It fits an error function to each pixel and compares the fit with what the model was given.

![S-curves](scurves.png)

Results at tt (ENC 37.6 e-, input threshold spread 23.6 e-):

| figure | value |
|---|---|
| fitted threshold, mean and sigma | 292.7 e-, 23.8 e- |
| fitted noise, mean | 37.2 e- |
| threshold error against the input, rms and largest | 2.8 e-, 7.1 e- |
| noise error against the input, largest | 17.5 % |

With 50 hits at 17 charges, the statistical error of one pixel's threshold is about 2.5 e- and that of its
noise about 7 %, so the errors above are those of the sampling.

## Threshold map

`make map` gives firing and ToT against charge from 0 to 20000 e- on the model at tt, ss_hot and ff_hot, with
transistor points at tt (600 to 20000 e-) and at ss_hot and ff_hot (1200 and 10000 e-). Every charge from
400 e- up fires at each corner. At ff_hot the stage-2 restorer's droop (8.8 mV/us referred to outa) ends the
pulse while outa is still at its top for hits above about 7000 e-, so the model's ToT stops near 66 us there;
the extracted core stops near 77 us (previous section).

## Layout

The drawn core is 67.95 x 31.90 um (2168 um2): the pixel cluster is 610 um2 and the mirror bank 1429 um2,
against 225 um2 for a 15 um pitch. It passes DRC with zero errors and matches its schematic in LVS.

![Drawn core](layout.png)

## Known limits

- IRESET at ff_hot with 35 pA set is 6 % high on the extracted core (37.1 pA).
- The area is ten times the 15 um pitch, mostly the mirror bank, which a column could share.
- ENC (35.2 e-) and threshold sigma (23.7 e-) miss their stretch limits of 25 and 20 e-.
- The ENC is higher away from ss_hot: 37.6 e- at tt (make scurves), and above 40 e- at ff_hot (69.4 e- in
  `signoff sim signoff/numpix.toml noise --corner ff_hot` at commit 9106f1e).
- The iref_thr settings are chosen at tt only. The threshold at 10 pA is 297 to 351 e- over the corners.
- Settings of iref_thr above 32 nA are not verified away from tt. At 64 nA the function bench stopped with
  "timestep too small" at ss_cold and ss_hot with 10 pA, a stop that has not been traced.
- The bias lines do not follow the supply. In the design review's runs on an earlier extraction of the core
  (finding 30), a 10 mV supply step moved outa as about 100 e- of signal would, and a 50 mV step fired hit at
  tt, ss_hot and ff_hot. Those runs were not repeated on this core, and no supply-step case is run.
- The threshold rises over hit trains, because stage 2's coupling node droops during each hit. In the design
  review's runs (findings 31, 34 and 35) the threshold 50 us after six 2000 e- hits every 50 us was 424 e- at
  tt. That run was not repeated on this core, and no hit-train case is run. After two 2000 e- hits 200 us
  apart, x is back within 0.0024 mV of its rest level (project row, CI run of 1846745).
- The model's ToT is 0.6 to 0.7 us short of the transistors' near threshold and does not describe the loss
  of charge through the input junctions above about 10000 e-.
- The model's timing figures come from quasi-static runs of the blocks; the speed row uses the kit's
  non-quasi-static model.
- At ff_hot the ToT stops growing above about 5000 e- (76.7 us at 10000 e- on the extracted core), because
  stage 2's coupling node droops while hit is high.
- The model keeps no memory between hits: the stage-2 droop is reset when hit falls, while on transistors x
  takes about 100 us to come back after a large hit.
