# Crossings

The sign-off corners pair slow transistors with cold, low supply and high passives, and fast
transistors with hot, high supply and low passives. The specification's ranges allow other
pairings, so each block's shortest bench was also run once at the four crossings below. These
runs stay outside CI. Their corners are in `crossings/adapulse.toml`, whose cells and bench entries
follow the sign-off configuration, and `make crossings` runs them.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_hot_lowv | ff | 1.62 V | 70 C | typical |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high |
| ss_cold_highv | ss | 1.98 V | 0 C | typical |

## Results

Every figure below comes from the extracted core beside the schematics of the other blocks, except
the operating points, on the circuits and drawing of commit 87e0ea6 (2026-12-23).
`make crossings CROSSING_JOBS=4` ran
`signoff sim crossings/adapulse.toml BENCH --corner CROSSING --samples 0 -j 1` for each bench and
crossing. In that run the operating-point bench failed at all four crossings, because it probes
devices by their schematic names and the flat extraction keeps none. The target now runs that
bench with `--schematic`, whose operating point is the same, and the four operating-point runs
below were made with that command. The noise, function, wakeup, startup and stability benches were
not run at the crossings. The inl, pulse, oppoints and undershoot benches run the production trim,
so their codes are given as tau and Iadj for +1 nA and -1 nA. No mismatch sample was run at the
crossings.

| Bench | Block | Crossing | Figures | Limit | Status |
|---|---|---|---|---|---|
| inl | CSA and FCS | ss_cold_rclow | 0.0999 %, codes 6, 3, 6 | at most 0.5 % | met |
| inl | CSA and FCS | ff_hot_lowv | 0.0064 %, codes 2, 10, 6 | at most 0.5 % | met |
| inl | CSA and FCS | ff_hot_rchigh | 0.0036 %, codes 0, 13, 8 | at most 0.5 % | met |
| inl | CSA and FCS | ss_cold_highv | 0.0031 %, codes 2, 9, 11 | at most 0.5 % | met |
| oppoints | CSA and FCS | ss_cold_rclow | csa_out 1.082 and 0.556 V at +10 pA (pull, push), 0.815 and 0.792 V at +1 and -1 nA, least VDS less vdsat 43 mV (XMS2), codes 6, 3, 5 | none | every stacked device saturated |
| oppoints | CSA and FCS | ff_hot_lowv | csa_out 1.120 and 0.584 V at +10 pA, 0.825 and 0.821 V at 1 nA, least margin 59 mV (XMS2), codes 2, 10, 6 | none | every stacked device saturated |
| oppoints | CSA and FCS | ff_hot_rchigh | csa_out 1.324 and 0.711 V at +10 pA, 0.993 and 0.972 V at 1 nA, least margin 86 mV (XMS2), codes 0, 13, 8 | none | every stacked device saturated |
| oppoints | CSA and FCS | ss_cold_highv | csa_out 1.256 and 0.745 V at +10 pA, 0.988 and 0.999 V at 1 nA, least margin 69 mV (XMS2), codes 3, 9, 11 | none | every stacked device saturated |
| pulse | shaper | ss_cold_rclow | 1.482 us, tau code 6 | 1.125 to 1.875 us | met |
| pulse | shaper | ff_hot_lowv | 1.604 us, tau code 2 | 1.125 to 1.875 us | met |
| pulse | shaper | ff_hot_rchigh | 1.674 us, tau code 0 | 1.125 to 1.875 us | met, trim at its end code |
| pulse | shaper | ss_cold_highv | 1.437 us, tau code 2 | 1.125 to 1.875 us | met |
| buffer_sweep | buffer | all four | follows within 1 mV from 0.6 to 1.4 V, gain error 0.003 to 0.004 %, offset -0.06 to -0.10 mV at 0.95 V | none (planned range 0.75 to 1.35 V) | follows over the planned range |
| power | bias | ss_cold_rclow | 3.004 mW active, 0.864 uA asleep | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ff_hot_lowv | 3.117 mW, 1.333 uA | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ff_hot_rchigh | 3.969 mW, 1.734 uA | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ss_cold_highv | 3.842 mW, 0.870 uA | 6 mW, 5 uA (stated at typical) | within both |
| undershoot | channel | ss_cold_rclow | 0 %, tau_f 27.8 and 19.4 us, tail +0.30 % of peak | at most 2 % | met |
| undershoot | channel | ff_hot_lowv | 0 %, tau_f 31.8 and 23.3 us, tail +0.32 % | at most 2 % | met |
| undershoot | channel | ff_hot_rchigh | 0 %, tau_f 36.2 and 26.6 us, tail +0.20 % | at most 2 % | met |
| undershoot | channel | ss_cold_highv | 0 %, tau_f 30.1 and 22.2 us, tail +0.15 % | at most 2 % | met |

No row was missed at a crossing. The least margin of the stacked CSA devices is that of the
output-leg sink XMS2, and XMC1 comes next with 51 mV at ss_cold_rclow. Each lone cascode source
sits within 8 mV of its copy's drain at every crossing (d1 against n2 on the pull half, p1 against
p2 on the push half). The power rows are stated at the typical corner only, so the crossing figures
are compared with the same limits for information. The buffer sweep has no row of its own. The
undershoot is 0 % at every crossing because the tail at the end of the trace stays above the
baseline, so the pole-zero copy is slightly over-compensated there.

At ss_cold_rclow the push half's tau_f reads 19.4 us in the undershoot bench, 3 % short of the
plan's 20 us budget for tau_f after the trim, while the trim's own two-point estimate read 20.3 us
at the same code and let it stand. No row depends on that budget directly, and the undershoot and
INL rows are met there.

The tau trim reaches an end of its range at two crossings. At ff_hot_rchigh code 0 is chosen and
the pulse peaks at 1.674 us at 70 C, which leaves 0.20 us to the limit. At ss_cold_rclow code 6 is
chosen, one step short of the top. Any further spread of R·C beyond these crossings would move the
peaking time without a code to correct it.

The schematic run of commit fb640d1, before the join switches and the follower changes, gave the
same verdicts.

## Run times

The target ran four benches at a time on 8 cores and took 8 minutes 9 s. A crossing took 109 to
126 s for inl, 69 to 92 s for pulse, 7 to 9 s for buffer_sweep, 81 to 85 s for power and 69 to
87 s for undershoot. The four operating-point runs on the schematic, run side by side afterwards,
took 82 to 127 s each.
