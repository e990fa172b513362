# adapulse

adapulse is one channel of a 16-channel CdZnTe gamma-spectroscopy readout in SKY130. It turns
the charge of one gamma interaction, 1000 to 20000 electrons from a 20 pF pixel with up to 1 nA
of leakage of either sign, into a positive semi-Gaussian pulse that peaks 1.5 us after the charge
arrives. The channel sleeps between acquisition frames and a small sequencer wakes it on demand.
Its figure of merit is the equivalent noise charge at 20 pF.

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

Every figure below comes from the schematic (made before the core was drawn) and was made by the clean-clone
CI run (`bash .ci/run` with an empty HOME) of commit 41b7273 on 2026-12-23, whose `signoff run`
ended SIGNOFF OPEN. Rows are judged at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high)
and ff_hot (1.98 V, 70 C, res and cap low). A wake-up time of 44.99 us is the length of the trace:
the baseline had not settled by its end.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain of the whole channel after wake-up, typical corner | at least 35, at most 75 | 52.02 | mV/fC | tt | 52.02 | 52.02 | met on the schematic |
| Charge gain of the whole channel after wake-up | at least 35, at most 75 | 31.93 | mV/fC | ss_cold | 31.93 | 57.17 | missed on the schematic |
| ENC at 20 pF, +/-1 nA leakage, from .noise over the charge gain | at most 400 | 383.2 | e | ss_cold | 270.6 | 383.2 | met on the schematic |
| Peaking time, 1.5 us within 25 percent | at least 1.125, at most 1.875 | 1.535 | us | ss_cold | 1.481 | 1.535 | met on the schematic |
| Integral nonlinearity over 1000 to 20000 e, of full scale | at most 0.5 | 3.639 | % | ss_cold | 0.01949 | 3.639 | missed on the schematic |
| Undershoot after 20000 e at +/-1 nA, comdir set and Iadj trimmed, of peak | at most 2 | 0 | % | tt | 0 | 0 | met on the schematic |
| Undershoot as above, fixed-seed mismatch run | at most 2 | 0.2655 | % | tt sample 7 | 0 | 0.2655 | met on the schematic |
| Power-down release to settled baseline (5 mV) with ready raised | at most 40 | 44.99 | us | tt | 44.99 | 44.99 | missed on the schematic |
| Active power | at most 6 | 3.436 | mW | tt | 3.436 | 3.436 | met on the schematic |
| Supply current in power-down | at most 5 | 0.8706 | uA | tt | 0.8706 | 0.8706 | met on the schematic |
| ENC at 20 pF, typical corner (stretch) | at most 250 | 270.6 | e | tt | 270.6 | 270.6 | missed on the schematic (stretch) |
| Wake-up time (stretch) | at most 15 | 44.99 | us | tt | 44.99 | 44.99 | missed on the schematic (stretch) |
| ENC slope against detector capacitance, 5 to 30 pF (recorded) | no limit | 5.513 | e/pF | tt | 5.513 | 9.378 | measured on the schematic (stretch) |
| CSA loop phase margin, 5 to 30 pF detector, hold switch open and closed | at least 45 | 73.05 | deg | ss_cold | 73.05 | 83.87 | met on the schematic |
| FCS reset loop phase margin, both halves, 0.1 and 1 nA, nominal and boosted Iadj | at least 45 | 62.22 | deg | ff_hot | 62.22 | 65.23 | met on the schematic |
| Phase margin of each shaper integrator loop | at least 45 | 74.65 | deg | ff_hot | 74.65 | 86.1 | met on the schematic |
| Buffer phase margin into the 5 pF sampling capacitor | at least 45 | 75.99 | deg | ff_hot | 75.99 | 81.53 | met on the schematic |
| Cold start: supply ramp to settled baseline (5 mV) with ready raised | at most 100 | 69.4 | us | ss_cold | 26.75 | 69.4 | met on the schematic |
| Model ENC against the transistors' ENC | at most 10 |  | % |  |  |  | not measured |
| Self-checking sequencer bench: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routed sequencer: DRC violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Power-down release to settled baseline (5 mV) with ready raised, fixed-seed mismatch run | at most 40 | 44.99 | us | tt sample 1 | 44.99 | 44.99 | missed on the schematic |

The channel meets its function at the typical corner: 52.0 mV/fC after a wake-up by its
sequencer, 271 e at 20 pF and 1.48 us peaking. The rows still missed are listed in
`signoff/pending` with their best figures. At ss_cold the pull-mode CSA output sits too low for
the output-leg sink, which costs the gain and linearity there, and in push mode the baseline at
`out` needs longer than 40 us to settle after the boosted reset ends.

### Figures since the repairs of the first channel

The table above is from commit 41b7273. After the CSA headroom, FCS and trim repairs, the
clean-clone CI run of commit 5aebbc9 on 2026-12-23 (schematic) ended SIGNOFF OPEN with 15 of 22
rows met: function 45.6 mV/fC and wakeup 32.1 us at ss_cold, wakeup_mismatch 14.74 us in every
sample, ENC 248.4 e at tt with the trimmed codes, and INL 4.07 % at ss_cold with the trimmed Iadj
code (missed, in `signoff/pending`). In the same run `signoff/core.toml` passed DRC and
extraction and stood open on LVS and core_enc.

The drawn core (`make layout`, `layout/core.py`) follows the repaired netlist. Its 93 devices
and 28 ports match the schematic in LVS, KLayout and Magic find no DRC error, and the cell is
243.7 by 678.7 um (`signoff run signoff/core.toml --only drc,lvs,pex`). Both configurations now
simulate the core from its Magic extraction. The hold switches carry grounded columns over their
gates, which keep their `in` and `csa_out` fingers apart. The coupling bench of signoff/core.toml
reads 2.2 fF from `in` to `csa_out` in the extraction, against 20.5 fF from `cr` to `csa_out` over
the ten C2 units, so the wiring moves the pole-zero ratio by about 0.2 %. With the extracted core
and the trimmed codes, core_enc is 258.9 e at tt, 255.5 e at ss_cold and 285.3 e at ff_hot, each
from one `signoff sim signoff/core.toml noise --corner CORNER --samples 0` run. A whole
`signoff run` of either configuration has not been made on this layout.

## Quick start

Two commands set up and run everything on a fresh machine of this project's kind (SKY130 under
`$PDK_ROOT`, ngspice with its Icarus bridge, Icarus Verilog). Each installs the Python packages
it needs with pip.

| Command | What it does |
|---|---|
| `make sim` | runs every bench of the whole channel at the typical corner and prints its figures |
| `make test` | runs what CI runs: the measurement tests, the build, `signoff run` on each configuration, and the pending list |

`make dr7` prints the CSA output level at +10 and +50 pA in both comdir settings. `make layout`
draws the core into build/layout/core.gds, and `make plot` redraws its picture, doc/layout_core.png.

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

## Wake-up sequence

The sequencer synchronises `pd` to the clock. Each count is a parameter of `rtl/sequencer.sv`.

| State | en | hold | fast | boost | ready | Leaves after |
|---|---|---|---|---|---|---|
| SLEEP | 0 | 1 | 0 | 0 | 0 | `pd` low |
| START | 1 | 1 | 1 | 0 | 0 | 1.5 us |
| ALIGN | 1 | 1 | 0 | 0 | 0 | 2 us |
| BOOST | 1 | 0 | 0 | 1 | 0 | 5 us |
| SETTLE | 1 | 0 | 0 | 0 | 0 | 6 us |
| READY | 1 | 0 | 0 | 0 | 1 | `pd` high |

ALIGN keeps `hold` closed after the extra START current is switched off, so `in` settles to the
normal operating point before the hold switch opens. `pd` high returns to SLEEP from any state and
`rst_n` forces SLEEP.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: `csa`, `fcs` and `core`, `shaper` with `ota`, `buffer`, `bias`, and the top level `adapulse` |
| `rtl/` | the wake-up sequencer |
| `benches/` | one ngspice deck a bench, the bench detector and harness, the runner and the stability bench |
| `measure/` | peaking time, ENC integral, INL fit and settling time, used by the benches |
| `tests/` | tests of the measurement scripts on analytic CR-RC^4 pulses (`tests/cases/` holds the inputs and their generator) |
| `layout/` | the drawn core (a klayout.db script) and the generator of its picture |
| `signoff/` | the sign-off configurations (the channel, and the drawn core alone), the locked limits and the pending list |
| `doc/` | the design review table, the design failures met so far and the picture of the core layout |

Every bench drives the channel through the bench detector: 20 pF, a leakage source of +1 or -1 nA
with comdir set to match, and a 52 Mohm resistor through 1 nF for the detector's shot noise. Its
capacitor starts at the awake level of `in`, which the runner takes from a first operating-point
pass. Charge enters through a 100 fF test capacitor driven with 10 ns edges, and `out` drives 5 pF.
Every bench whose figure depends on the tau or Iadj code first runs the production trim on the
same mismatch sample. The tau code is bisected for a 1.5 us peak at 27 C, as a tester would set
it, and the Iadj code is searched at the operating temperature for each leakage sign, for the
fastest reset whose tau_f still reaches 20 us. Each bench prints the codes it ran at.
The channel is simulated with junction areas on every device. The core is drawn, so its schematic
carries no estimated wire loads. Both configurations simulate the core from its Magic extraction,
and the other blocks still carry their estimated loads.
