# Records

These runs are too long or too narrow for CI, so they are make targets whose results are written
down here, misses included. Every figure is from the schematic, and every run was made on
2026-12-23. The train and the buffer sweep run through `records/adapulse.toml`, which repeats the
specification's typical and slow-cold corners and lies outside `signoff/`, so CI does not run it.

## Train at +10 pA

`make dr7-train` runs `benches/train.sp` at the typical corner through
`signoff sim records/adapulse.toml train --corner tt --samples 0 -j 1`. The deck runs the
production trim, then sets +10 pA of leakage, comdir high and the push code, and sends 50 pulses
of 20000 e at 10 kHz from 20 us to 4.92 ms. The transient ends 100 us after the last pulse. The
CSA output is in range when the output cascode XMC2 and the output-leg sink XMN2C and XMS2 keep
their VDS above vdsat at every time point.

The run of commit 4837266 took 119 s on one core, with the trim. The trim chose tau code 2 and
Iadj codes 9 and 7 (push).

| Figure | Value |
|---|---|
| CSA output before the first pulse | 0.63371 V |
| CSA output 99 us after the last pulse | 0.63391 V |
| CSA output range over the run | 0.63371 to 0.66446 V |
| Height of every pulse at the CSA output and at `out` | 30.54 to 30.57 mV and 162.77 to 162.78 mV |
| Baseline at `out` before the first pulse | 0.954418 V |
| Baseline at `out` before the last pulse | 0.954407 V |
| Largest drift of the baseline before a pulse | -0.011 mV |
| Least VDS less vdsat of XMC2, XMN2C and XMS2 | 0.661, 0.128 and 0.062 V |
| CSA output inside its range | yes, at every time point |

The push half holds the CSA output 0.2 mV above its starting level after the first pulse, and the
level does not move further over the train. The case that DR7 of the design review describes,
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
