# numpix

numpix is a charge-sensing pixel front end for the monolithic sensor of a vertex detector, on IHP SG13G2 with
the sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It takes a collection electrode of under 2 fF and
puts out a digital hit pulse whose width grows with the charge. The input node is not biased from outside: an
nMOS reset device carrying a picoamp current closes the loop from the amplifier's output back to the
electrode, holds the input where the input device conducts its bias current in saturation, restores the
baseline after a hit and absorbs the sensor's leakage. Every other block is plain, and nothing is trimmed.

```
 electrode ─ in ─┬─[numpix_amp: M1 follower, M2 over M3, cascode M4, sink M8]── outa ─┐
 (C_det, leak)   │                                                                   │
 inj ─[numpix_inj: cap_cmim]─┤                                                       │
                 └──◄──[numpix_rst: M7 (gate vfb), C_f, IRESET source M5/M6]◄────────┤
                                                                                     │
  outa ─┤cap_cmim├─ x ─[numpix_gain2: M12, diode M13, rest loop and restorer on x]─ outb
  outb ─[numpix_disc: M14 against a release sink and a trip unit switched by hitb]─ outd
  outd ─[sg13g2_inv_1]─ hitb ─[sg13g2_inv_1]─ hit      (on a hit: in -, outa +, x +, outb -, outd +, hit +)
  iref_bias, iref_db, iref_thr, iref_rst ─[numpix_bias: filtered mirror bank, vfb loop on copies of M7]─ bias lines
```

Stage 2 is AC-coupled, so the discriminator trips at a fixed step above the pixel's own baseline. A slow loop
holds M12 at its rest current through a restorer that pulls x back quickly after a hit and lets it droop by
less than a millivolt during one.

## Results

The rows of the specification are judged by `signoff run signoff/numpix.toml` on the extracted netlist of the
drawn core: Magic's extraction of `make layout`, with the non-quasi-static switch on its 16 long signal-path
devices. The stability and bank-loop benches take the blocks alone, as schematics, with the extracted wiring
of in and outa as estimated loads. `signoff run signoff/numpix_core.toml` signs the drawing off (DRC, LVS and
the drawn core's speed row). Every figure below comes from those two runs in the CI run of commit 1846745 on a
clean clone (2026-12-24), the same runs that `make test` makes.

| row | limit | figure | worst corner | source | status |
|---|---|---|---|---|---|
| function at typical: one pulse per hit, none between, hit low at rest | 1 | 1 | tt, 10 and 35 pA | extracted layout | met |
| function at every corner | 1 | 1 | all four, 10 and 35 pA | extracted layout | met |
| function cases: 360 e-, 10000 e-, 20 aF from hit to in, no transient operating point (project row) | 1 | 1 | all four, 10 and 35 pA | extracted layout | met |
| yield: 200 samples settle with M1 saturated, stay silent, fire on 600 e- within 1 us | at least 0.99 | 1.00 | ss_cold, ss_hot | extracted layout | met |
| yield with 3 pA of sensor leakage (project row) | at least 0.99 | 1.00 | ss_hot | extracted layout | met |
| speed: 1200 e- to hit, non-quasi-static model on the long devices | at most 150 ns | 70.1 ns (60.4 to 70.1) | ss_hot | extracted layout | met |
| speed, the drawn core's row | at most 150 ns | 70.1 ns (60.4 to 70.1) | ss_hot | extracted layout | met |
| nominal threshold (iref_thr 32 nA) | 285 to 315 e- | 297 e- | tt | extracted layout | met |
| threshold at 35 pA with iref_thr at 15.5 nA (project row) | 285 to 315 e- | 299 e- | tt | extracted layout | met |
| threshold rise from 16 to 32 and from 32 to 64 nA of iref_thr, the smaller (project row) | at least 2 e- | 60 e- (237, 297 and 393 e-) | tt | extracted layout | met |
| threshold at every corner (project row, no limit) | | 297 to 351 e- | ss_hot (351) | extracted layout | printed |
| threshold sigma, 200 samples | at most 35 e- | 23.7 e- | tt | extracted layout | met |
| threshold sigma, stretch | at most 20 e- | 23.7 e- | tt | extracted layout | missed (stretch) |
| ENC at the discriminator input (outb) | at most 40 e- | 35.2 e- (35.4 e- at outa) | ss_hot (the only corner run) | extracted layout | met |
| ENC, stretch | at most 25 e- | 35.2 e- | ss_hot (the only corner run) | extracted layout | missed (stretch) |
| leakage: threshold shift from 3 pA at 70 C, reset 10 pA | at most 20 e- | 12 e- | tt, ss_hot, ff_hot | extracted layout | met |
| recovery after 2000 e- | at most 100 us | 32.6 us | ss_cold | extracted layout | met |
| x back at rest after two 2000 e- hits 200 us apart (project row) | at most 2 mV | 0.0024 mV | ss_hot | extracted layout | met |
| supply power, idle | at most 0.8 uW | 0.50 uW | tt (the only corner run; higher at ff_hot) | extracted layout | met |
| phase margin of the reset loop, C_det 0.5 and 2 fF | at least 45 deg | 83.7 deg | ss_cold, 35 pA | blocks (schematic) with extracted wiring loads | met |
| phase margin in 200 samples at ss_cold, 35 pA (project row) | at least 0.99 with 45 deg | 1.00 (lowest 74.2 deg) | ss_cold | blocks (schematic) with extracted wiring loads | met |
| overshoot of the bank's loops after a current step (project row) | at most 20 % | 15.1 % | tt, 10 pA | blocks (schematic) | met |
| start-up from a 0 V supply ramp | at most 1000 us | 328 us | ss_hot | extracted layout | met |
| model against transistors, time over threshold at 1200 e- | at most 10 % | 3.4 % (0.7 to 3.4 %) | tt | model and extracted layout | met |
| model threshold, nominal (project row) | 285 to 315 e- | 294 e- | tt | model | met |
| core area against a 15 um pitch | at most 225 um2 | 2168 um2 (pixel cluster 610 um2, bank 1429 um2) | | layout | missed (stretch) |

The drawn core passes DRC with zero errors and matches its schematic in LVS, and the three planted faults are
caught: M14 listed and drawn at half width raises the extracted threshold out of its row (the fault's build
redraws and re-extracts the core), a missing via on the reset cell's outa fails LVS, and the reset cell's
estimated in-to-outa coupling entered at twice its extracted value lowers the block benches' charge gain and
moves the model's threshold out of its row (466 e- in a run by hand at tt). The model's own Icarus testbench
(`model/numpix_model_tb.sv`) checks power-up, a known charge, the threshold, leakage and a threshold shift
against answers computed from its equations, and runs in `make test`. The open items and their reasons
are in `signoff/pending`. The threshold bisection keeps its mismatch sample: `make brackets` bisects four
samples from brackets that start at 0 and at 37 e-, and their thresholds agree within 1 e-.

![Drawn core](doc/layout.png)

The plot (`make layout-png`, from the layout of commit e668e4d) shows the bias bank on the left and the pixel
cluster on the right: amplifier and reset cell below, injection capacitor on the reset cell, discriminator
and stage 2 above. The core is 67.95 x 31.90 um (2168 um2); the pixel cluster alone is 610 um2 and the bank
1429 um2, against the 225 um2 of a 15 um pitch.

## Use

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog, KLayout, Magic
and Netgen, and the `signoff` command. The datasheet for a chip team is `doc/datasheet.md`; it describes the
pins, the operating conditions, every figure with its source, and the chip-level model. The project's sign-off is `signoff`: only its last line, SIGNOFF PASS, is a sign-off.
SIGNOFF OPEN means that every failure is on the open list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the function bench at the typical corner and prints its figures |
| `make test` | installs what the tests import (numpy, pytest), runs the tests, draws and extracts the core, runs the bracket check and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make brackets` | bisects four mismatch samples from two brackets and checks that their thresholds agree (part of `make test`) |
| `make blocks` | runs the block benches (mirror bank, stage 2's rest point in the core, injection capacitor, stage 2 with the discriminator) at the typical corner |
| `make nodeset` | writes the Newton start levels of the benches (`benches/nodeset.spice`, `benches/nodeset_blocks.spice`) from the nominal operating points; run it after a change to the cells |
| `make loop-hold` | recorded run: the function bench with iref_bias at 25 and 30 nA |
| `make tolerance` | recorded run: function, threshold and leakage with abstol and gmin ten times lower |
| `make crossings` | recorded run: speed, stability, start-up and power at the corners where the ranges cross |
| `make sigma-breakdown` | recorded run: threshold sigma with mismatch on one block at a time, 40 samples each |
| `make layout` | draws the core with KLayout into `build/gds/`, writes the LVS netlists into `build/lvs/`, extracts the core and writes its netlist with the non-quasi-static switch into `build/extracted/` |
| `make layout-png` | plots the drawn core into `doc/layout.png` (needs a Python with the klayout module, `$PYTHON_EXE`) |
| `make scurves` | recorded run: thresholds of 200 samples, the ENC and the model's figures at tt, then S-curves of the 200 pixels on the model, fitted and compared with their inputs |
| `make map` | recorded run: firing and time over threshold against charge (0 to 20000 e-) on the model at tt, ss_hot and ff_hot, beside the extracted core at 600 to 20000 e- |
| `make plots` | the datasheet's plots in `doc/`, from the transient bench and the outputs of `make scurves` and `make map` (installs matplotlib) |

CI (`.ci/run`) calls `make test`. The last whole run took 37 minutes (2199 s) on a clean clone on 8 cores
(2026-12-25, commit 59a563e, empty HOME), with the two configurations signed off side by side. That is over
the 30 minutes the project allows a run on 8 cores; the run of 1846745 took 28 minutes (1700 s). The
200-sample yield, threshold and stability runs make up most of it. Samples whose operating point Newton cannot
find fall back to a 2 ms transient, and one of them sets the end of the run: yield sample 199 with 3 pA of
leakage at ss_hot took 13 minutes (767 s; 715 s when run again alone on the same machine), and in the run of
59a563e it was the only simulation running for its last 9 minutes. Five stability samples at ss_cold take
minutes each, so the stability bench is listed first. The model bench takes about a minute and a half a
corner. The simulations' run folders add up to about 226 core-minutes (first to last file of each folder), so
a 2-core machine should need about two hours, at the 120-minute limit of a CI run (an estimate; it was not run
on 2 cores). The run time is not yet brought back under 30 minutes.

`signoff` labels the model's rows "on the schematic", because the model takes its figures from the blocks'
schematics. The transistors that its time over threshold is compared with are the extracted core.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| in | analog | collection electrode |
| inj | analog | test injection, through a 2.15 fF MIM (the extraction adds 0.34 fF of wiring from inj to in) |
| hit | output | high while the signal is over threshold |
| iref_bias | input current | 25 nA from vdd: IBIAS = 10 x, IBIASN = 1 x |
| iref_db | input current | 30 nA from vdd: stage 2's rest current and the discriminator's release sink |
| iref_thr | input current | from vdd, sets the threshold: 32 nA for 300 e- at 10 pA, 15.5 nA for 300 e- at 35 pA |
| iref_rst | input current | 100 x IRESET: 1 nA for 10 pA, 3.5 nA for 35 pA |

## Layout of the repository

`cells/` holds one SPICE subcircuit for each block and `numpix_core.spice` above them; lines named `cwire_`
are wire loads estimated from the extraction for the benches that take a block alone, and the LVS netlists
leave them out. `benches/` holds the ngspice testbenches, the
sensor model (`sensor.spice`), the supply and references (`supply.spice`) with their settings
(`settings.spice`, where each reset current has its iref_thr), the frames that most benches
share (`frame.spice`, and `powerup.spice` for the benches that start from a supply ramp) and the generated
Newton start levels (`nodeset.spice`, `nodeset_blocks.spice`). `benches/blocks/` holds the block benches,
plain ngspice decks that `make blocks` runs with a generated `.spiceinit` pointing at the kit. `layout/`
holds the KLayout script that draws the core, the script that puts the non-quasi-static switch into the
extracted netlist and the script that plots the layout. `extract/` is the Python extraction (ENC, threshold, yield, pulses) that the benches call,
with its tests in `tests/` and the planted faults in `tests/faults/`. `signoff/` holds the two
configurations (`numpix.toml` for the rows on transistors, which run on the extracted core, and
`numpix_core.toml` for the drawing), the copies of the locked limits and the open list. `runs/` holds the
configurations and scripts of the recorded runs outside CI, the generator of the start levels and the plot
script. `model/` holds the real-number model of the pixel (`numpix_model.sv`), its self-checking Icarus
testbench, the charge-scan bench that the model bench, `make scurves` and `make map` drive, and the model bench
itself (`characterise.py`), whose decks are in `benches/model/`. `doc/` holds the datasheet, the design notes,
the design review and the plots.
