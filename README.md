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
  outb ─[numpix_disc: M14 against IDB, hysteresis switched by hitb]─ outd
  outd ─[sg13g2_inv_1]─ hitb ─[sg13g2_inv_1]─ hit      (on a hit: in -, outa +, x +, outb -, outd +, hit +)
  iref_bias, iref_db, iref_rst ─[numpix_bias: filtered mirror bank, vfb loop on copies of M7]─ bias lines
```

Stage 2 is AC-coupled, so the discriminator trips at a fixed step above the pixel's own baseline. A slow loop
holds M12 at its rest current through a restorer that pulls x back quickly after a hit and lets it droop by
less than a millivolt during one.

## Results

Every figure below is from the schematic (kit models, junction areas, estimated wire loads), made by
`signoff run signoff/numpix.toml` on 2026-12-22 from the commit that added the corners-and-mismatch benches
(the same run that `make test` makes in CI). The core is not drawn yet, so no row has an extracted figure; the
speed and ENC rows are held to the extracted layout once it exists.

| row | limit | figure | worst corner | source | status |
|---|---|---|---|---|---|
| function at typical: one pulse per hit, none between, hit low at rest | 1 | 1 | tt, 10 and 35 pA | schematic | met |
| function at every corner | 1 | 1 | all four, 10 and 35 pA | schematic | met |
| function cases: 360 e-, 10000 e-, 20 aF from hit to in, no transient operating point (project row) | 1 | 0 | 7 of 8 runs | schematic | missed, open |
| yield: 200 samples settle with M1 saturated, stay silent, fire on 600 e- within 1 us | at least 0.99 | 1.00 (200 of 200 at each corner) | ss_cold, ss_hot | schematic | met |
| yield with 3 pA of sensor leakage (project row) | at least 0.99 | 0.995 (199 of 200) | ss_hot | schematic | met |
| speed: 1200 e- to hit, quasi-static model | at most 150 ns | 114 ns | ss_hot | schematic | met on the schematic; extracted layout and non-quasi-static run open |
| nominal threshold | 285 to 315 e- | 295 e- | tt | schematic | met |
| threshold at every corner (project row, no limit) | | 233 to 363 e- | ff_hot, ss_cold | schematic | printed |
| threshold sigma, 200 samples | at most 35 e- | 26.7 e- | tt | schematic | met |
| threshold sigma, stretch | at most 20 e- | 26.7 e- | tt | schematic | missed (stretch) |
| ENC at the discriminator input (outb) | at most 40 e- | 109 e- (60 e- at outa) | ss_hot | schematic | missed, open |
| ENC, stretch | at most 25 e- | 109 e- | ss_hot | schematic | missed (stretch) |
| leakage: threshold shift from 3 pA at 70 C, reset 10 pA | at most 20 e- | 18 e- | tt and ss_hot | schematic | met (IRESET is 14 pA at ff_hot, see the design notes) |
| recovery after 2000 e- | at most 100 us | 32.7 us | ss_cold | schematic | met |
| supply power, idle | at most 0.8 uW | 0.41 uW | tt | schematic | met |
| phase margin of the reset loop, C_det 0.5 and 2 fF | at least 45 deg | 55.3 deg | ss_cold, 35 pA | schematic | met |
| phase margin in 200 samples at ss_cold, 35 pA (project row) | 198 of 200 at 45 deg | not measured: 4 samples have no operating point | ss_cold | schematic | open |
| start-up from a 0 V supply ramp | at most 1000 us | 302 us | ss_cold | schematic | met |
| model against transistors, time over threshold | at most 10 % | not measured | | model | open: no model yet |
| core area against a 15 um pitch | at most 225 um2 | not measured | | layout | open: not drawn (stretch) |

The open items and their reasons are in `signoff/pending`. A second circuit for the corners and mismatch
(quiet matched bank, a stage 2 that rests fast and trips on the pixel's own baseline, hysteresis, range at
ff_hot) was built and run on the schematic but is not in the product yet: the design notes give its sizes,
its figures and why it did not land, and the design review lists what its review found. The threshold
bisection keeps its mismatch sample: `make brackets` bisects four samples from brackets that start at 0 and
at 37 e-, and their thresholds agree within 1 e-.

## Use

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and the `signoff` command. The
project's sign-off is `signoff`: only its last line, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that
every failure is on the open list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the function bench at the typical corner and prints its figures |
| `make test` | installs what the tests import (numpy, pytest), runs the tests, the bracket check and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make brackets` | bisects four mismatch samples from two brackets and checks that their thresholds agree (part of `make test`) |
| `make blocks` | runs the block benches (mirror bank, stage 2's rest point in the core, injection capacitor, stage 2 with the discriminator) at the typical corner |
| `make nodeset` | writes the Newton start levels of the benches (`benches/nodeset.spice`, `benches/nodeset_blocks.spice`) from the nominal operating points; run it after a change to the cells |
| `make loop-hold` | recorded run: the function bench with iref_bias at 25 and 30 nA |
| `make tolerance` | recorded run: function, threshold and leakage with abstol and gmin ten times lower |
| `make crossings` | recorded run: speed, stability, start-up and power at the corners where the ranges cross |
| `make sigma-breakdown` | recorded run: threshold sigma with mismatch on one block at a time, 40 samples each |
| `make layout` | draws the core with KLayout into `build/gds/` and writes the LVS netlists into `build/lvs/` |

CI (`.ci/run`) calls `make test`. The whole run took 21 minutes on a clean clone on 8 cores (2026-12-22, with
two other ngspice processes running beside it); the 200-sample yield, threshold and stability runs and the
function bench make up most of it. By that figure it is about 120 core-minutes, so a 2-core machine should
need about an hour (an estimate; it was not run on 2 cores).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| in | analog | collection electrode |
| inj | analog | test injection, through 2.15 fF |
| hit | output | high while the signal is over threshold |
| iref_bias | input current | 25 nA from vdd: IBIAS = 10 x, IBIASN = 1 x |
| iref_db | input current | 30 nA from vdd at the nominal 300 e- threshold |
| iref_rst | input current | 100 x IRESET: 1 nA for 10 pA, 3.5 nA for 35 pA |

## Layout of the repository

`cells/` holds one SPICE subcircuit for each block and `numpix_core.spice` above them; lines named `cwire_`
are estimated wire loads, which the LVS netlists leave out. `benches/` holds the ngspice testbenches, the
sensor model (`sensor.spice`), the supply and references (`supply.spice`), the frames that most benches
share (`frame.spice`, and `powerup.spice` for the benches that start from a supply ramp) and the generated
Newton start levels (`nodeset.spice`, `nodeset_blocks.spice`). `benches/blocks/` holds the block benches,
plain ngspice decks that `make blocks` runs with a generated `.spiceinit` pointing at the kit. `layout/`
holds the KLayout script that draws the core and the script that puts the non-quasi-static switch into the
extracted netlist. `extract/` is the Python extraction (ENC, threshold, yield, pulses) that the benches call,
with its tests in `tests/` and the planted faults in `tests/faults/`. `signoff/` holds the two
configurations (`numpix.toml` for the rows on transistors, which still run on the schematic, and
`numpix_core.toml` for the drawn core), the copies of the locked limits and the open list. `runs/` holds the
configurations and scripts of the recorded runs outside CI and the generator of the start levels. `doc/`
holds the design notes and the design review.
