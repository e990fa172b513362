# Records

These runs are too long or too narrow for CI, so they are make targets whose results are written
down here, misses included. Every figure is from the schematic, and every run was made on
2026-12-23. The train and the buffer sweep run through `records/adapulse.toml`, which repeats the
specification's typical and slow-cold corners and lies outside `signoff/`, so CI does not run it.

## Undershoot over 100 mismatch samples

`make dr4` runs
`signoff sim signoff/adapulse.toml undershoot --corner ss_cold,ff_hot --samples 100 -j 3`, which
takes the sign-off bench with its fixed seeds to 100 samples at each corner, and then
`python3 records/samples.py` on the run folders. Every sample runs the production trim on its own
mismatch draw. The run of commit 337aff1 took 65 minutes on three cores, alongside one more
simulation at a time. The summary script came in a later commit and was run on the same folders.

| Figure | ss_cold | ff_hot |
|---|---|---|
| Samples with a figure | 100 of 100 | 100 of 100 |
| Worst undershoot | 0.221 % (sample 74, codes 0, 0, 3) | 0 % in every sample |
| Mean and sigma of the undershoot | 0.018 % and 0.044 % | 0 % and 0 % |
| Samples over 2 % | 0 | 0 |
| Samples above 0 % | 24 | 0 |
| Level at the end, +1 nA, mean and sigma | +0.128 % and 0.118 % of peak | +0.298 % and 0.126 % |
| Level at the end, -1 nA, mean and sigma | +0.123 % and 0.119 % | +0.296 % and 0.114 % |
| Level at the end, least | -0.199 % | +0.014 % |
| Trimmed tau_f, +1 nA | 35.4 to 45.2 us | 21.6 to 26.3 us |
| Trimmed tau_f, -1 nA | 31.4 to 39.6 us | 21.7 to 24.9 us |
| Baseline at `out`, +1 and -1 nA | 0.866 to 0.927 V and 1.034 to 1.088 V | 0.808 to 0.868 V and 1.022 to 1.077 V |
| Tau code | 0 in every sample | 5 in every sample |
| Iadj code at +1 nA | 0 (74), 1 (25), 2 (1) | 15 (82), 14 (7), 12 (4), 13 (3), 10 (2), 9 (1), 7 (1) |
| Iadj code at -1 nA | 1 (21), 2 (61), 3 (18) | 3 to 15, none more than 13 times |

The nominal runs in the same command gave 0 % at both corners. The undershoot figure is clipped at
zero, so the signed level at the end of each trace is given as well. It is the pole-zero error
that remains 20 us after the pulse, and its mean lies above the baseline at both corners, so the
copy is slightly over-compensated. No sample came near the 2 % limit.

Two codes run at an end of their range. The tau code is 0 at ss_cold, where the trim's 27 C step
peaks at 1.537 us on the nominal run. At ff_hot the Iadj code at +1 nA is 15 in 82 samples. On the
nominal run code 15 leaves the pull-mode CSA output at 1.113 V, above the half-supply target of
0.99 V, so the level trim has run out of range there. The trimmed tau_f at ff_hot is at least
21.6 us, close to the 20 us that the tau_f check holds, and sample 1 was trimmed to code 14 with
a tau_f of 20.2 us.

## Train at +10 pA

`make dr7-train` runs `benches/train.sp` at the typical corner through
`signoff sim records/adapulse.toml train --corner tt --samples 0 -j 1`. The deck runs the
production trim, then sets +10 pA of leakage, comdir high and the push code, and sends 50 pulses
of 20000 e at 10 kHz from 20 us to 4.92 ms. The transient ends 100 us after the last pulse. The
CSA output is in range when the output cascode XMC2 and the output-leg sink XMN2C and XMS2 keep
their VDS above vdsat at every time point.

The run of commit 87e0ea6, on the schematic core, took 200 s on one core with the trim, beside
four other simulations. The trim chose tau code 2 and Iadj codes 9 and 7 (push).

| Figure | Value |
|---|---|
| CSA output before the first pulse | 0.63353 V |
| CSA output 99 us after the last pulse | 0.63353 V |
| CSA output range over the run | 0.63353 to 0.66398 V |
| Height of every pulse at the CSA output and at `out` | 30.44 to 30.45 mV and 162.79 mV |
| Baseline at `out` before the first pulse | 0.95433 V |
| Baseline at `out` before the last pulse | 0.95432 V |
| Largest drift of the baseline before a pulse | -0.015 mV |
| Least VDS less vdsat of XMC2, XMN2C and XMS2 | 0.661, 0.127 and 0.062 V |
| CSA output inside its range | yes, at every time point |

The earlier run of commit 4837266, before the join switches and the follower changes, gave the
same figures within 0.5 mV.

The push half returns the CSA output to its starting level after every pulse, and the level does
not move over the train. The case that DR7 of the design review describes,
where the CSA output rails within about a millisecond, does not occur. Only the push half was run.
The pull half at +10 pA was not run, because it cannot carry the train's mean current.

## Buffer input sweep

`make dr10` runs `benches/buffer_sweep.sp` at ss_cold through
`signoff sim records/adapulse.toml buffer_sweep --corner ss_cold --samples 0 -j 1`. The deck holds
the buffer with the bias block and the bench reference, drives the buffer's input from a DC source
through 1 kohm, and loads its output with 5 pF. The input is swept from 0.6 to 1.4 V in 10 mV
steps. A straight line is fitted to the output over the buffer's planned range of 0.75 to 1.35 V,
and the range that follows within 1 mV of that line is grown outward from its middle.

The run of commit fb640d1 took 9 s.

| Figure | Value |
|---|---|
| Slope of the fitted line | 1.0000, a gain error of +0.0029 % |
| Offset at 0.95 V | -0.056 mV |
| Largest distance from the line over 0.75 to 1.35 V | 0.0044 mV |
| Distance from the line at 0.6 V and at 1.4 V | -0.209 and -0.002 mV |
| Input range that follows within 1 mV | 0.6 to 1.4 V, the whole sweep |

| Input | Output | Distance from the line |
|---|---|---|
| 0.60 V | 0.599725 V | -0.209 mV |
| 0.70 V | 0.699922 V | -0.015 mV |
| 0.75 V | 0.749934 V | -0.004 mV |
| 0.95 V | 0.949945 V | +0.001 mV |
| 1.27 V | 1.269950 V | -0.001 mV |
| 1.35 V | 1.349950 V | -0.002 mV |
| 1.40 V | 1.399950 V | -0.002 mV |

The input floor of 0.65 to 0.75 V that DR10 of the design review feared is not present at
ss_cold. A copy of the deck swept from 0.2 to 1.62 V once (not kept) followed within 1 mV from
0.54 V up to the supply, and the output collapsed to zero between 0.40 and 0.38 V. The sweep is static, so it
says nothing of slewing into the 5 pF load. The same deck at the four crossings is in the
crossings record.

## Wake-up at the ends of the Iadj range

`make dr11` runs the wakeup bench at the typical corner through
`signoff sim records/adapulse.toml wakeup_iadj1` and `wakeup_iadj15` (`--samples 0 -j 1`). Each
runs the production trim for the tau code, then holds the Iadj code at 1 or at 15 for both
leakage signs (`iadj=N` beside `--codes` in `benches/run.py`), and wakes the channel from its
long-sleep level with the sequencer. DR11 of the design review feared a level step of 35 to 57 mV
at the CSA output when boost ends, which the target at `out` hides only if the baseline settles
before `ready`. The run of commit ee79221, on the schematic core, took about 7 minutes on one core.

| Figure | Iadj code 1 | Iadj code 15 |
|---|---|---|
| Tau code (trimmed) | 2 | 2 |
| `ready` after release | 14.74 us | 14.74 us |
| Baseline within 5 mV, +1 nA, pull half | 11.94 us | 11.66 us |
| Baseline within 5 mV, -1 nA, push half | 13.69 us | 18.08 us |
| Wake-up time (the later of the two and `ready`) | 14.74 us | 18.08 us |
| I0 on `cr` over I0 on `in` at `ready`, push half | 10.091 | 10.091 |

Both ends meet the 40 us limit. At code 15 on the push half the baseline settles 3.3 us after
`ready`, so the stretch limit of 15 us is missed there, as it is at the trimmed codes.

## Model records

`make model-records` runs the model bench and the noise bench at the typical corner through
`signoff sim signoff/adapulse.toml model noise --corner tt --samples 0 -j 2`, then
`python3 -m model record` on the model's parameter file. Every figure in this section except the
noise bench's comes from the model. The run was made on 2026-12-24 on the working tree of commit
617b806 with the records module of the next commit, whose circuits and model equations it used.
It took about 9 minutes beside a sign-off fault run.

The model's ENC at 20 pF is 242.2 e against 253.2 e on the extracted core (4.3 % low), and its slope
against detector capacitance is 4.48 e/pF against the 4.709 e/pF that the noise bench measured on
the transistors between 5 and 30 pF in the same run (4.8 % low).

| Detector capacitance | 5 pF | 10 pF | 15 pF | 20 pF | 25 pF | 30 pF |
|---|---|---|---|---|---|---|
| ENC at +1 nA (model) | 182.7 e | 199.0 e | 219.2 e | 242.2 e | 267.3 e | 294.0 e |

With every time constant of the shaper scaled together and every noise density held, the ENC at
20 pF has its minimum near a 1 us peaking time. The channel's 1.5 us costs about 1 % over it and
leaves the pulse its time for the INL and the pile-up.

| Peaking time | 0.5 us | 0.75 us | 1.0 us | 1.5 us | 2.0 us | 3.0 us |
|---|---|---|---|---|---|---|
| ENC at +1 nA, 20 pF (model) | 274.9 e | 249.7 e | 241.5 e | 243.7 e | 255.1 e | 284.8 e |

The baseline at `out` falls by 91 mV/nA in both comdir settings, from 0.9545 V at +10 pA to
0.8644 V at +1 nA with comdir low, and rises to 1.0462 V at -1 nA with comdir high. The model takes
both lines from operating points of the extracted core at four leakages each. The shift that the
model's own H(s) predicts, K tau_f / Cf, is 88.0 mV/nA, 3 % under the operating points.

In a 10 kHz Poisson train of 10000 pulses uniform from 1000 to 20000 e (seed 2026), 7.94 % of the
pulses had a neighbour within the 4.71 us that a pulse takes to fall below 1 % of its peak, against
8.99 % expected from the rate (about two standard deviations of the draw low, from five other
seeds). 4.37 % of the pulses were read more than 1 % off their own height, and the tails of earlier
pulses raised the level under a new pulse by 1.38 mV on average. The amplitude error's RMS over all
pulses, 49.4 %, is dominated by small pulses that sit on large ones.
