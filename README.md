# numpix

numpix is a charge-sensing pixel front end for the monolithic sensor of a vertex detector, on IHP SG13G2 with
the sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 70 C). It takes a collection electrode of under 2 fF and
puts out a digital hit pulse whose width grows with the charge. The input node is not biased from outside: an
nMOS reset device carrying a picoamp current closes the loop from the amplifier's output back to the
electrode, holds the input where the input device conducts its bias current in saturation, restores the
baseline after a hit and absorbs the sensor's leakage. Every other block is plain, and nothing is trimmed.

```
 electrode ─ in ─┬─[numpix_amp: M1 follower, M2 over diode M3, cascode M4, sink M8]── outa ─┐
 (C_det, leak)   │                                                                         │
 inj ─[numpix_inj: cap_cmim]─┤                                                             │
                 └──◄──[numpix_rst: M7 (gate vfb), C_f, IRESET source M5/M6]◄──────────────┤
                                                                                           │
  outa ─[numpix_gain2: nMOS M12, pMOS diode M13]─ outb ─[numpix_disc: M14 against IDB]─ outd
  outd ─[sg13g2_inv_1]─ hitb ─[sg13g2_inv_1]─ hit            (on a hit: in -, outa +, outb -, outd +, hit +)
  iref_bias, iref_db, iref_rst ─[numpix_bias: mirror bank, vfb replica]─ bias lines
```

## Results

RESULTS_TABLE

## Use

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and the `signoff` command. The
project's sign-off is `signoff`: only its last line, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that
every failure is on the open list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the function bench at the typical corner and prints its figures |
| `make test` | installs what the tests import (numpy, pytest), runs the tests, the bracket check and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make loop-hold` | recorded run: the function bench with iref_bias at 25 and 30 nA |
| `make tolerance` | recorded run: function, threshold and leakage with abstol and gmin ten times lower |

CI (`.ci/run`) calls `make test`. CI_TIME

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

`cells/` holds one SPICE subcircuit for each block and `numpix_core.spice` above them. `benches/` holds the
ngspice testbenches, the sensor model (`sensor.spice`) and the frame that they share (`frame.spice`), and
`benches/blocks/` the block benches. `extract/` is the Python extraction (ENC, threshold, yield, pulses) that
the benches call, with its tests in `tests/`. `signoff/` holds the configuration, the copy of the locked
limits and the open list. `doc/` holds the design notes and the design review.
