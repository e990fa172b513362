# adapulse

adapulse is one channel of a 16-channel CdZnTe gamma-spectroscopy readout in SKY130. It turns
the charge of one gamma interaction, 1000 to 20000 electrons from a 20 pF pixel with up to 1 nA
of leakage of either sign, into a positive semi-Gaussian pulse that peaks 1.5 us after the charge
arrives. The channel sleeps between acquisition frames and a small sequencer wakes it on demand.
Its figure of merit is the equivalent noise charge at 20 pF. The datasheet, `doc/datasheet.md`,
is the user guide: ports, operating conditions, the wake-up sequence, the trims, the model and the
results of the last sign-off run with their plots.

```
                 Cf 100 fF, hold switch
                +-----||------/ ------+
                |                     |
 in ---+--------+-------[ CSA ]-------+-- csa_out --||-- C2 = 10 Cf --+-- cr --[ R_cr, INT1..INT4 ]--[ buffer ]-- out
       |                              |                               |        shaper, tau[2:0]      class AB   5 pF
       |   [ FCS: M4/M4' sense csa_out, M3/M3' mirror, follower, Iadj DAC, boost, comdir ]
       +---- M1 / M1' (pull / push) <----- gate x, xp -----> M2 / M2' = 10 x M1 / M1' ---+

 iref --[ bias, power-down gating ]--> every block     en, hold, fast, boost <--[ sequencer ]-- clk, rst_n, pd; ready -->
```

The CSA integrates the charge on Cf. The feedback current sink (FCS) discharges Cf and carries
the detector leakage, with the pull half for leakage into `in` and the push half for leakage out of
it. M2 and C2 copy M1 and Cf at ten times their size, so the current that enters the shaper is ten
times the current that enters the input whatever the reset does. This cancels the reset's pole at
every amplitude and hides its settling from the output, which lets the wake-up run the reset
boosted.

## Results

The extracted figures come from the clean-clone CI run (`bash .ci/run` with an empty HOME) of
commit 007ecda on 2026-12-24, in which `signoff run` simulated the core from its own extraction
(build/extracted/core_fingers.spice) beside the schematics of the other blocks. That run took 1073 s
on 8 cores: signoff/adapulse.toml 1065 s and signoff/core.toml 214 s, side by side. The schematic
figures come from `signoff sim signoff/adapulse.toml BENCH --corner tt,ss_cold,ff_hot --samples 0
--schematic` for each bench, and `--corner tt --samples 10 --schematic` for the two mismatch rows,
on commit ee79221 on 2026-12-23, whose circuits are those of 007ecda. Corners: tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, res and cap high), ff_hot (1.98 V, 70 C, res and cap low). Each cell gives
tt / ss_cold / ff_hot, or the worst sample of the ten.

| Row | Limit | Unit | Extracted core | Schematic | Status on the extracted core |
|---|---|---|---|---|---|
| Charge gain after wake-up, typical corner | 35 to 75 | mV/fC | 49.85 | 51.22 | met |
| Charge gain after wake-up | 35 to 75 | mV/fC | 49.85 / 44.19 / 52.43 | 51.22 / 45.21 / 56.84 | met |
| ENC at 20 pF, +/-1 nA | at most 400 | e | 253.2 / 241.3 / 275.9 | 248.3 / 236.9 / 270.0 | met |
| Peaking time | 1.125 to 1.875 | us | 1.509 / 1.546 / 1.527 | 1.486 / 1.527 / 1.504 | met |
| Integral nonlinearity, 1000 to 20000 e | at most 0.5 | % | 0.0077 / 0.0077 / 0.0214 | 0.0098 / 0.0113 / 0.0247 | met |
| Undershoot after 20000 e at +/-1 nA | at most 2 | % | 0 / 0 / 0 | 0 / 0 / 0 | met |
| Undershoot, ten mismatch samples at tt | at most 2 | % | 0.0263 (sample 4) | 0.0785 (sample 10) | met |
| Power-down release to settled baseline | at most 40 | us | 15.61 / 20.47 / 20.85 | 14.74 / 16.86 / 16.26 | met |
| The same, ten mismatch samples at tt | at most 40 | us | 19.28 (sample 7), least 14.74 | 14.74 in every sample | met |
| Active power, tt | at most 6 | mW | 3.471 | 3.471 | met |
| Supply current in power-down, tt | at most 5 | uA | 0.8912 | 0.8907 | met |
| CSA loop phase margin | at least 45 | deg | 80.65 / 75.67 / 79.31 | 79.34 / 73.92 / 78.35 | met |
| FCS loops phase margin (reset and followers, both halves, 0.1 and 1 nA, boost on and off) | at least 45 | deg | 46.58 / 54.02 / 52.88 | 51.09 / 53.56 / 50.15 | met |
| Shaper integrator loops phase margin | at least 45 | deg | 82.8 / 85.43 / 77.99 | 82.8 / 85.43 / 77.99 | met |
| Buffer phase margin into 5 pF | at least 45 | deg | 79.06 / 81.47 / 76.03 | 79.06 / 81.47 / 76.04 | met |
| Cold start: supply ramp to settled baseline | at most 100 | us | 26.75 / 26.75 / 33.25 | 26.75 / 26.75 / 28.38 | met |
| ENC at 20 pF, tt (stretch) | at most 250 | e | 253.2 | 248.3 | missed (stretch; met on the schematic) |
| Wake-up time (stretch) | at most 15 | us | 15.61 / 20.47 / 20.85 | 14.74 / 16.86 / 16.26 | missed (stretch) |
| ENC slope, 5 to 30 pF (recorded) | none | e/pF | 4.709 / 4.137 / 5.587 | 4.711 / 4.136 / 5.588 | recorded |
| Core alone: ENC at 20 pF (core_enc) | at most 400 | e | 253.2 / 241.3 / 275.9 | the ENC row above | met (see below) |
| Core alone: extracted in to csa_out (project row) | at most 3 | fF | 2.215 | none | met |
| Core alone: extracted capacitance on d1 and p1 (project rows) | at most 5 and 10 | fF | 2.609 and 8.618 | none | met |
| Model ENC against the transistors' ENC (model_enc, run of 8a00a73) | at most 10 | % | 5.348 / 4.58 / 6.878 (model 242.2, 232.7, 259.3 e at +1 nA) | none | met |
| Sequencer bench failures, reset test unknown outputs (run of 8a00a73) | 0, 0 | | 0, 0 | none | met |
| Routed sequencer DRC, setup and hold slack at the slow and fast corners (run of 8a00a73) | 0, at least 0, at least 0 | , ns, ns | 0, 77.65, 0.1674 | none | met |

The codes each bench ran at: tau code 2, 0 and 5 at tt, ss_cold and ff_hot, and Iadj codes 9 and
7 (tt), 0 and 2 (ss_cold), 15 and 11 (ff_hot) for +1 and -1 nA, each trimmed inside the bench.
Since the trim reads the CSA output through the test pin, `signoff sim signoff/adapulse.toml noise
--corner tt,ss_cold,ff_hot` (working tree of branch infra) trims the same codes except 9 in place of
11 for -1 nA at ff_hot, and reads the same ENC at every corner.

The model, sequencer and flow rows come from the clean-clone CI run of commit 8a00a73 on
2026-12-24, which took 1473 s on 8 cores (signoff/adapulse.toml 1460 s and signoff/core.toml
329 s, side by side) and repeated the worst figure of every other row above. The clean-clone CI run
of commit 39018ab, which added the capacitor fault below, was green in 1196 s (signoff/adapulse.toml
1184 s, signoff/core.toml 265 s) with the same rows met and the same faults caught or listed.

Planted faults, each a patch that the sign-off run applies to a copy:

| Fault | Patch | Must be caught by | Run of 8a00a73 |
|---|---|---|---|
| hold switch driven inverted in the CSA bias cell | `tests/faults/hold_inverted.patch` | function_tt | not caught then (no value); caught since, see below |
| first integrator's R1 drawn at a tenth of its length, which moves the model's K and baseline | `tests/faults/shaper_r1_short.patch` | function_tt | caught, 21.42 mV/fC |
| first integrator's feedback capacitor drawn for 2.5 pF | `tests/faults/shaper_cf1_large.patch` | function_tt | added after that run; caught, 19.36 mV/fC, in the run of 39018ab |
| one M2 unit's drain of each half on its gate net in the drawing | `tests/faults/layout_m2_drain.patch` | LVS of signoff/core.toml | caught |
| `ready` raised one state early, in SETTLE | `tests/faults/sequencer_ready_early.patch` | sequencer_bench | caught, 4484 failed checks |

With the hold switch inverted the Iadj trim finds no code. In the run of 8a00a73 that stopped the
function bench, so function_tt gave no value and the sign-off did not count the fault as caught.
The trim now goes on at its nearest code, and `signoff sim signoff/adapulse.toml function --corner
tt` on a copy with the hold fault (working tree of branch infra) read trim_failures = 2 and
-8.161 mV/fC, which fails function_tt. In `signoff run signoff/adapulse.toml --only faults` on the
same tree the hold copy failed function_tt at -8.164 mV/fC (the R1 copy at 21.41 mV/fC), but that
run was stopped in its clean pass, which simulates every row, so it gave no verdict. `signoff sim signoff/adapulse.toml
function pulse --corner tt` on a copy with the capacitor fault read 19.36 mV/fC, with the tau trim
at code 0 and a 1.974 us peak. In the run of 8a00a73 `signoff run signoff/core.toml` ended SIGNOFF
OPEN (DRC, LVS, extraction and the layout fault passed, core_enc open on the undrawn blocks). Since
then signoff/core.toml lists the core alone, and `signoff run signoff/core.toml --only spec`
(working tree of branch infra, with the test path) judged core_enc on the extracted core, met at
253.2 / 241.3 / 275.9 e, with every spec item passed. In the run of 8a00a73
`signoff run signoff/adapulse.toml` ended SIGNOFF OPEN (all 22 rows met, the hold fault open).

The drawn core (`layout/core.py`) holds 110 devices after the finger merge, each under its
schematic name, and the trim's test path. `signoff run signoff/core.toml --only drc,lvs,pex`
(working tree of branch infra) passed: its ports and devices match the schematic in LVS, KLayout
and Magic find no DRC error, and the cell is 242.5 by 717.0 um.

## Production trim

Every bench whose figure depends on a code first runs the production trim (`benches/trim.inc`) on
its own mismatch sample, and prints the codes it ran at. The tau code is bisected for a 1.5 us
peak after 10000 e at 27 C, at the corner's process and supply, as a tester at room temperature
would set it, and is then held at the bench's own temperature. The Iadj code is trimmed at the
operating temperature for each leakage sign, with the detector's leakage at +1 nA (comdir low)
and -1 nA (comdir high): it is bisected for the CSA output level nearest half the supply on the push
half and 40 mV under it on the pull half, which falls with the code on the pull half and rises with it on the push half, and is then stepped down
while the reset's decay time tau_f is short of 20 us. The Iadj search reads the CSA output through
the test pin `test_out` with `test_en` high, as a tester would, with 22 pF of pad and probe on the
pin, and sets `test_en` low when it is done. A search that finds no code goes on at the code of the
longest tau_f and counts in the figure trim_failures, which the project rows trim (every corner)
and trim_mismatch (ten mismatch samples) hold at 0.

## Quick start

Two commands set up and run everything on a fresh machine of this project's kind (SKY130 under
`$PDK_ROOT`, ngspice with its Icarus bridge, Icarus Verilog). Each installs the Python packages
it needs with pip.

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole channel at the typical corner and prints its figures |
| `make test` | runs what CI runs: the measurement tests, the build, `signoff run` on each configuration, and the pending list |

`make layout` draws the core into build/layout/core.gds, `make extract` extracts it with Magic
through `signoff extract` and merges Magic's per-finger devices back into the schematic's
multi-finger ones (build/extracted/core_fingers.spice, which both configurations simulate), and
`make plot` redraws its picture, doc/layout_core.png. `make dr7` prints the CSA output level at
+10 and +50 pA in both comdir settings. The runs too long or too narrow for CI are make targets
whose results stand in doc/records.md (`make dr4`, `make dr7-train`, `make dr10`, `make dr11`,
`make model-records`) and doc/crossings.md (`make crossings`). `make datasheet-plots` redraws the
datasheet's plots from fresh runs at the typical corner.

![The drawn core: CSA input device, cascodes and sinks, hold switches, FCS and the MIM array of Cf and C2](doc/layout_core.png)

## Sign-off

The project needs the `signoff` command, which judges every bench against the locked limits of
the specification at the typical, slow-cold and fast-hot corners and in a fixed-seed mismatch run.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed
only on items listed in `signoff/pending`, each with its reason and best figure, and `make test`
prints that list.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | detector electrode, DC-coupled |
| out | output | shaped pulse into a 5 pF sampling capacitor, baseline near 0.95 V at zero leakage |
| iref | input | 10 uA reference current; pulled to vdd while `en` is low |
| comdir | input | low selects the pull half (leakage into `in`), high the push half |
| iadj[3:0] | input | Iadj code, set by the undershoot trim |
| tau[2:0] | input | peaking-time trim code |
| en, hold, fast, boost | input | from the sequencer |
| clk, rst_n, pd, ready | logic | sequencer clock (10 MHz), reset, power-down request and ready flag |
| test_en | input | high connects the CSA output to `test_out` for the Iadj trim, low in operation |
| test_out | output | CSA output level while `test_en` is high, for the tester; open otherwise |

## Wake-up sequence

The sequencer synchronises `pd` to the clock. Each count is a parameter of `rtl/sequencer.sv`.

| State | en | hold | fast | boost | ready | Leaves after |
|---|---|---|---|---|---|---|
| SLEEP | 0 | 1 | 0 | 0 | 0 | `pd` low |
| START | 1 | 1 | 1 | 0 | 0 | 1.5 us |
| ALIGN | 1 | 1 | 0 | 0 | 0 | 2 us |
| BOOST | 1 | 0 | 0 | 1 | 0 | 5 us |
| SETTLE | 1 | 0 | 0 | 0 | 0 | 14 us |
| READY | 1 | 0 | 0 | 0 | 1 | `pd` high |

ALIGN keeps `hold` closed after the extra START current is switched off, so `in` settles to the
normal operating point before the hold switch opens. `pd` high returns to SLEEP from any state and
`rst_n` forces SLEEP.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: `csa`, `fcs` and `core`, `shaper` with `ota`, `buffer`, `bias`, and the top level `adapulse` |
| `rtl/` | the wake-up sequencer |
| `verify/` | the sequencer's self-checking testbench, its Icarus reset test and the script that runs both |
| `flow/` | the sequencer through the OpenROAD flow for sky130hd, timed at the slow and fast corners |
| `model/` | the model of the channel, its sign-off bench (`python3 -m model bench`) and its records |
| `benches/` | one ngspice deck a bench, the bench detector and harness, the runner and the stability bench |
| `measure/` | peaking time, ENC integral, INL fit and settling time, used by the benches |
| `tests/` | tests of the measurement scripts on analytic CR-RC^4 pulses, of the model's weighting integrals and parameter file, of the flow's report reader and of the sequencer script (`tests/cases/` holds the inputs), and the planted faults (`tests/faults/`) |
| `layout/` | the drawn core (a klayout.db script), the finger merge of its extraction and the generator of its picture |
| `signoff/` | the sign-off configurations (the channel, and the drawn core alone), the locked limits and the pending list |
| `records/`, `crossings/` | configurations and a summary script for the recorded runs outside CI, the generators of the datasheet's plots and results table |
| `doc/` | the design review table, the design failures met so far, the records, the crossings and the picture of the core layout |

Every bench drives the channel through the bench detector: 20 pF, a leakage source of +1 or -1 nA
with comdir set to match, and a 52 Mohm resistor through 1 nF for the detector's shot noise. Its
capacitor starts at the awake level of `in`, which the runner takes from a first operating-point
pass. Charge enters through a 100 fF test capacitor driven with 10 ns edges, and `out` drives 5 pF.
The channel is simulated with junction areas on every device. The drawn core carries no estimated
wire loads: both configurations simulate it from its extraction. The other blocks still carry
their estimated loads until they are drawn.
