# adapulse datasheet

adapulse is one low-noise charge readout channel for a 16-channel CdZnTe gamma-spectroscopy chip in
SKY130. You connect one detector pixel to `in`, and the channel returns a positive semi-Gaussian
pulse at `out` whose height is proportional to the charge of one gamma interaction, 1000 to
20000 electrons, with about 50 mV/fC. The pulse peaks 1.5 us after the charge arrives. The channel
carries up to 1 nA of detector leakage of either sign, sleeps between acquisition frames at under
1 uA, and wakes on demand in about 23 us.

## Block diagram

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

The charge-sensitive amplifier (CSA) integrates the charge on Cf. Its PMOS input device is a
2400 um array of unit fingers. The feedback current sink (FCS) discharges Cf slowly and carries the
detector leakage: the pull half for leakage into `in`, the push half for leakage out of it. M2 and
C2 copy M1 and Cf at ten times their size, so the current into the shaper is ten times the current
into the input whatever the reset does. This cancels the reset's pole at every amplitude, and it
hides the reset's settling from the output, which lets the wake-up run the reset boosted. The
shaper is one CR stage and four active RC integrators, and the class-AB buffer drives a 5 pF
sampling capacitor.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | detector electrode, DC-coupled |
| out | output | shaped pulse into a 5 pF sampling capacitor, baseline near 0.95 V at zero leakage |
| iref | input | 10 uA reference current from a mirror of the chip's shared reference; pulled to vdd while `en` is low |
| comdir | input | low selects the pull half (leakage into `in`), high the push half |
| iadj[3:0] | input | Iadj code, set by the production trim |
| tau[2:0] | input | peaking-time code, set by the production trim |
| clk | input | sequencer clock, 10 MHz |
| rst_n | input | sequencer reset, asynchronous, active low |
| pd | input | power-down request, synchronised to `clk` inside |
| ready | output | high once the baseline has settled after a wake-up |
| test_en | input | high connects the CSA output to `test_out` for the Iadj trim; low in operation |
| test_out | output | CSA output level while `test_en` is high, for a tester's DC reading; open otherwise |

The signals en, hold, fast and boost run between the sequencer and the analog blocks and have no
pins.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Detector capacitance | 20 pF nominal, 5 to 30 pF characterised |
| Detector leakage | -1 to +1 nA |
| Charge | 1000 to 20000 e |
| Load at `out` | 5 pF |
| Clock | 10 MHz |

## Wake-up

Drive `pd` low to wake the channel and high to put it to sleep. The sequencer synchronises `pd` to
`clk` and steps through its states. Each count is a parameter of `rtl/sequencer.sv`.

| State | en | hold | fast | boost | ready | Leaves after |
|---|---|---|---|---|---|---|
| SLEEP | 0 | 1 | 0 | 0 | 0 | `pd` low |
| START | 1 | 1 | 1 | 0 | 0 | 1.5 us |
| ALIGN | 1 | 1 | 0 | 0 | 0 | 2 us |
| BOOST | 1 | 0 | 0 | 1 | 0 | 5 us |
| SETTLE | 1 | 0 | 0 | 0 | 0 | 14 us |
| READY | 1 | 0 | 0 | 0 | 1 | `pd` high |

`ready` rises 22.5 us after the synchroniser sees `pd` low. Take data only while `ready` is high:
the baseline is then within 5 mV of its settled value at every corner. `pd` high returns the
channel to SLEEP from any state, and `rst_n` low forces SLEEP. A cold power-up passes through the
same states.

![Wake-up at both leakage signs](wakeup.png)

## Leakage and comdir

Set `comdir` to the sign of the detector's leakage: low when leakage flows into `in`, high when it
flows out. The push half carries a fixed sink of 0.52 to 0.78 nA on `in` over the corners (raised to a few
nanoamperes during boost), so comdir high also serves a pixel whose leakage is near zero. The baseline at `out` moves with the leakage by about
-90 mV/nA at the typical corner.

![Baseline against leakage](baseline.png)

## Trims

Two codes are trimmed once in production and then held.

| Code | Sets | How to trim |
|---|---|---|
| tau[2:0] | the shaper's time constants | at 27 C, with +1 nA and comdir low, inject 10000 e and bisect for a 1.5 us peak |
| iadj[3:0] | the CSA output level and the reset's decay time tau_f | at the operating temperature and for each leakage sign, with `test_en` high, bisect for the level at `test_out` nearest half the supply (40 mV under it for +1 nA), then step the code down while tau_f is short of 20 us, where tau_f = 16 us / ln(h3/h19) and h3 and h19 are the heights of `test_out` above its level just before a 20000 e charge, 3 us and 19 us after it |

Set `test_en` low once the codes are set. When no Iadj code reaches a tau_f of 20 us, the trim
keeps the code of the longest tau_f and counts the search as failed, so a failed search marks the
part as faulty rather than stopping the test.

## Performance

The plots in this guide come from `make datasheet-plots`, run on 2026-12-24 on the working tree of
commit 617b806 at the typical corner, before the other four blocks were drawn. Each curve says
whether it comes from the model or from the extracted core beside the other blocks' schematics.
They were not run again on the fully drawn channel, whose figures are in the tables below.

The pulse at 1000, 10000 and 20000 e comes from the model, beside the pulse of the extracted core
at 10000 e.

![Pulse at out](pulse.png)

The output noise at +1 nA is dominated by the input device, the reset unit and the detector's own
shot noise. The curves of the model are its terms referred to the output through the model's
transfer.

![Output noise spectrum](noise_spectrum.png)

The equivalent noise charge rises with the detector capacitance by about 4.7 e/pF.

![ENC against detector capacitance](enc_capacitance.png)

The tables below are the rows of the last sign-off run, in which every block was simulated from
its own extraction, beside the same rows of a run on the schematics. The Source column says what
each figure comes from. The drawn blocks alone, each in its own configuration, are listed in the
README.

### The channel

<!-- results table channel: generated by records/datasheet_table.py -->

The extracted figures come from the clean-clone CI run of commit 0bb1794 on 2026-12-24 (signoff run signoff/adapulse.toml), the schematic ones from make schematic-records on the circuits of 0bb1794, 2026-12-24 (signoff sim --schematic, outside CI).

| Row | Limit | Unit | Extracted | Where | Schematic | Where | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Charge gain of the whole channel after wake-up, typical corner | at least 35, at most 75 | mV/fC | 52.7 | tt | 53.2 | tt | met | transistors |
| Charge gain of the whole channel after wake-up | at least 35, at most 75 | mV/fC | 44.4 | ss_cold | 47.77 | ss_cold | met | transistors |
| ENC at 20 pF, +/-1 nA leakage, from .noise over the charge gain | at most 400 | e | 276.7 | ff_hot | 271.7 | ff_hot | met | transistors |
| Peaking time, 1.5 us within 25 percent | at least 1.125, at most 1.875 | us | 1.603 | ff_hot | 1.422 | tt | met | transistors |
| Integral nonlinearity over 1000 to 20000 e, of full scale | at most 0.5 | % | 0.02034 | ff_hot | 0.08242 | ss_cold | met | transistors |
| Undershoot after 20000 e at +/-1 nA, comdir set and Iadj trimmed, of peak | at most 2 | % | 0 | tt | 0 | tt | met | transistors |
| Undershoot as above, fixed-seed mismatch run | at most 2 | % | 0 | tt sample 1 | 0.0953 | tt sample 2 | met | transistors |
| Power-down release to settled baseline (5 mV) with ready raised | at most 40 | us | 22.74 | tt | 22.74 | tt | met | transistors |
| Active power | at most 6 | mW | 3.474 | tt | 3.474 | tt | met | transistors |
| Supply current in power-down | at most 5 | uA | 0.8898 | tt | 0.8866 | tt | met | transistors |
| ENC at 20 pF, typical corner (stretch) | at most 250 | e | 249 | tt | 244 | tt | met (stretch) | transistors |
| Wake-up time (stretch) | at most 15 | us | 22.74 | tt | 22.74 | tt | missed (stretch) | transistors |
| ENC slope against detector capacitance, 5 to 30 pF (recorded) | no limit | e/pF | 4.956 | tt | 4.984 | tt | measured (stretch) | transistors |
| CSA loop phase margin, 5 to 30 pF detector, hold switch open and closed | at least 45 | deg | 75.55 | ss_cold | 73.87 | ss_cold | met | transistors |
| FCS reset loop phase margin, both halves, 0.1 and 1 nA, nominal and boosted Iadj | at least 45 | deg | 52.26 | ss_cold | 53.9 | ff_hot | met | transistors |
| Phase margin of each shaper integrator loop | at least 45 | deg | 71.18 | ff_hot | 74.54 | ff_hot | met | transistors |
| Buffer phase margin into the 5 pF sampling capacitor | at least 45 | deg | 74.88 | ff_hot | 76.18 | ff_hot | met | transistors |
| Cold start: supply ramp to settled baseline (5 mV) with ready raised | at most 100 | us | 34.75 | tt | 34.75 | tt | met | transistors |
| Model ENC against the transistors' ENC | at most 10 | % | 5.259 | ff_hot | 4.697 | ff_hot | met | model, held against the transistors |
| Self-checking sequencer bench: failed checks | at most 0 |  | 0 | tt | 0 | tt | met | RTL in Icarus |
| Icarus reset test: outputs unknown after reset | at most 0 |  | 0 | tt | 0 | tt | met | RTL in Icarus |
| Routed sequencer: DRC violations | at most 0 |  | 0 | tt | 0 | tt | met | OpenROAD flow, sky130hd |
| Worst setup slack at the slow and fast corners, 5 percent derate | at least 0 | ns | 77.656 | tt | 77.656 | tt | met | OpenROAD flow, sky130hd |
| Worst hold slack at the slow and fast corners, 5 percent derate | at least 0 | ns | 0.1689 | tt | 0.1689 | tt | met | OpenROAD flow, sky130hd |
| Power-down release to settled baseline (5 mV) with ready raised, fixed-seed mismatch run | at most 40 | us | 22.74 | tt sample 1 | 22.74 | tt sample 1 | met | transistors |
| Least VDS less vdsat of the stacked CSA devices, the FCS mirrors and the Iadj sources in every FCS state (the project's own row) | at least 30 | mV | 42.7 | ff_hot | 42.69 | ff_hot | met | transistors |
| Production trim searches that found no code (the project's own row) | at most 0 |  | 0 | tt | 0 | tt | met | transistors |
| Production trim searches that found no code, fixed-seed mismatch run (the project's own row) | at most 0 |  | 0 | tt sample 1 | 0 | tt sample 1 | met | transistors |
| Largest excursion of out from its settled level after ready, wake-up from a long sleep | at most 5 | mV | 2.21 | ff_hot | 1.349 | ff_hot | met | transistors |
| Largest excursion of out from its settled level after ready, fixed-seed mismatch run | at most 5 | mV | 1.716 | tt sample 2 | 1.171 | tt sample 4 | met | transistors |
| Largest excursion of out from its settled level after ready, cold start from a supply ramp | at most 5 | mV | 2.997 | ff_hot | 1.041 | ff_hot | met | transistors |
| Distance of out from its awake level just before the function bench's charge (the project's own row) | at most 1 | mV | 0.7461 | ss_cold | 0.2792 | ss_cold | met | transistors |
| Power-down release to settled baseline with ready raised, push half at 0 and -0.1 nA (the project's own row) | at most 40 | us | 22.74 | tt | 22.74 | tt | met | transistors |
| Largest excursion of out from its settled level after ready, push half at 0 and -0.1 nA (the project's own row) | at most 5 | mV | 1.954 | ff_hot | 1.082 | ff_hot | met | transistors |
| FCS reset and follower loops phase margin, every state of the stability bench (the project's own row) | at least 52 | deg | 52.26 | ss_cold | 53.9 | ff_hot | met | transistors |
| Least drain-source drop of XM3, XM3P and the Iadj sources in every awake FCS state (the project's own row) | at least 0.1 | V | 0.2738 | ff_hot | 0.2734 | ff_hot | met | transistors |

<!-- end of results table channel -->

### The drawn core alone

<!-- results table core: generated by records/datasheet_table.py -->

Every figure below comes from the clean-clone CI run of commit 0bb1794 on 2026-12-24 (signoff run signoff/core.toml).

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| ENC at 20 pF, +/-1 nA leakage, with the drawn core extracted and the other blocks as schematics | at most 400 | 278.1 | e | ff_hot | met | transistors |
| Extracted capacitance from in to csa_out of the drawn core (the project's own row) | at most 3 | 2.215 | fF | tt | met | extraction of the drawn core |
| Extracted capacitance on d1, the pull half's lone cascode source (the project's own row) | at most 5 | 2.609 | fF | tt | met | extraction of the drawn core |
| Extracted capacitance on p1, the push half's lone cascode source (the project's own row) | at most 10 | 8.618 | fF | tt | met | extraction of the drawn core |

<!-- end of results table core -->

## Model

`python3 -m model` is a model of the channel built from its equations. From the CSA output the
channel is H(s) = K (1 + s tau_f) / (1 + s tau_s)^5, where the copy's zero cancels the reset pole
tau_f, so a charge gives five equal real poles at the output. The ENC is the sum of one term for
each noise source: the detector's shot noise, the reset unit and its copy, the push half's fixed
sink and its copy, the shaper's coupling resistor, its first integrator's resistor and amplifier
and the later integrators, the input device's white and 1/f noise, the CSA sinks and their gate
lines. Its parameters come from block runs of the same corner in the sign-off: the transfer from
`in` to `out`, the reset's decay, each named device biased at the channel's operating point, the
resistors at the trimmed code and the capacitance on `in`. The model also gives the baseline against
leakage in both comdir settings and the pile-up of a 10 kHz Poisson train.

In the CI run of commit 8a00a73 the model's ENC at 20 pF read 4.6 to 6.9 % under the transistors'
at the three corners and both leakage signs. It leaves out the FCS cascodes, the cascode gate
lines, the amplifiers of integrators 2 to 4 and the buffer, a few percent of the output noise power in
the noise bench's shares, so use it for trends and trade-offs and the transistor figures for
limits.

`make model-records` runs the model bench and the noise bench at the typical corner and prints the
model's ENC against detector capacitance and peaking time, the baseline curve and a train of 10000
pulses. Its results stand in doc/records.md.

## Layout

Every block is drawn by a klayout.db script of its own in `layout/`, on the primitives of
`layout/draw.py`: MOS rows with their contacts, dummies and one poly bar for each gate net, tap
strips and rings, res_high_po meanders, MIM units and port labels. Each block stacks its sections in
one column beside a bus of second-metal tracks, one for each net, and a substrate guard ring tied to
vss surrounds it. Every port is labelled on its track. The sizes below are those of the build in the
clean-clone CI run of commit 1a5a0c5, where every block passed DRC in KLayout and Magic and matched
its schematic in LVS.

| Block | Script | Size (um) | Area (um2) | Matched devices |
|---|---|---|---|---|
| core | `layout/core.py` | 247.7 x 719.4 | 1.7822e+05 | input device of unit fingers with end dummies, Cf and C2 in one common-centroid MIM array, M1 and M2 (and M1' and M2') in common-centroid rows of eleven units |
| corebias | `layout/corebias.py` | 273.4 x 955.7 | 2.6125e+05 | Iadj DAC and its unit diode in one common-centroid row, the copies of the 10 nA unit of the same finger, the bias input and cascode mirrors interdigitated with dummies, replicas drawn like the devices they copy |
| shaper | `layout/shaper.py` | 212.5 x 1109.1 | 2.3566e+05 | each OTA's input pair and mirror interdigitated ABBA with dummies, every time-constant resistor a chain of equal units, the feedback capacitors 1, 16, 8 and 4 units of one 0.125 pF MIM |
| buffer | `layout/buffer.py` | 108.8 x 226.2 | 24613 | input pair interdigitated with dummies, folding sources mirrored about their replica with alike resistors, pull-down and pull-up rows with their one-unit replicas in the middle |
| bias | `layout/bias.py` | 131.3 x 61.9 | 8130.9 | the four 10 uA sinks in one common-centroid row, the three 100 nA sources interdigitated, dummies at every row end |

The extraction (`make extract`) keeps capacitance only. The finger merge writes one device for each
schematic device where Magic writes one for each finger, drops the dummies whose four terminals
share one net, and outside the core moves each coupling under 1 fF to ground at both its ends.
The two loads between blocks in `analog/adapulse.spice` (50 fF on `cr` and on `sh_out`) stand in
for the channel's top level, which is not drawn.

![The five drawn blocks side by side: core, core bias cell, shaper, buffer and bias](layout_blocks.png)
