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

Every figure below is from the schematic, made on 2026-12-23 at commit fb640d1 by
`make crossings CROSSING_JOBS=1`. That target runs
`signoff sim crossings/adapulse.toml BENCH --corner CROSSING --samples 0 -j 1` for each bench and
crossing. The noise, function, wakeup, startup and stability benches were not run at the
crossings. The inl, pulse and undershoot benches run the production trim, so their codes are given
as tau and Iadj for +1 nA and -1 nA. No mismatch sample was run at the crossings.

| Bench | Block | Crossing | Figures | Limit | Status |
|---|---|---|---|---|---|
| inl | CSA and FCS | ss_cold_rclow | 0.104 %, codes 6, 3, 6 | at most 0.5 % | met |
| inl | CSA and FCS | ff_hot_lowv | 0.008 %, codes 2, 10, 6 | at most 0.5 % | met |
| inl | CSA and FCS | ff_hot_rchigh | 0.005 %, codes 0, 13, 8 | at most 0.5 % | met |
| inl | CSA and FCS | ss_cold_highv | 0.004 %, codes 3, 9, 11 | at most 0.5 % | met |
| oppoints | CSA and FCS | ss_cold_rclow | csa_out 0.951 and 0.629 V at +10 pA (pull, push), 0.709 and 0.855 V at +1 and -1 nA, least VDS less vdsat 42 mV (XMS2) | none | every stacked device saturated |
| oppoints | CSA and FCS | ff_hot_lowv | csa_out 1.188 and 0.652 V at +10 pA, 0.894 and 0.885 V at 1 nA, least margin 60 mV (XMS2) | none | every stacked device saturated |
| oppoints | CSA and FCS | ff_hot_rchigh | csa_out 1.523 and 0.711 V at +10 pA, 1.194 and 0.972 V at 1 nA, least margin 86 mV (XMS2) | none | every stacked device saturated |
| oppoints | CSA and FCS | ss_cold_highv | csa_out 1.280 and 0.673 V at +10 pA, 1.010 and 0.931 V at 1 nA, least margin 68 mV (XMS2) | none | every stacked device saturated |
| pulse | shaper | ss_cold_rclow | 1.462 us, tau code 6 | 1.125 to 1.875 us | met |
| pulse | shaper | ff_hot_lowv | 1.582 us, tau code 2 | 1.125 to 1.875 us | met |
| pulse | shaper | ff_hot_rchigh | 1.654 us, tau code 0 | 1.125 to 1.875 us | met, trim at its end code |
| pulse | shaper | ss_cold_highv | 1.530 us, tau code 3 | 1.125 to 1.875 us | met |
| buffer_sweep | buffer | all four | follows within 1 mV from 0.6 to 1.4 V, gain error 0.003 to 0.004 %, offset -0.06 to -0.10 mV at 0.95 V | none (planned range 0.75 to 1.35 V) | follows over the planned range |
| power | bias | ss_cold_rclow | 3.004 mW active, 0.864 uA asleep | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ff_hot_lowv | 3.117 mW, 1.336 uA | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ff_hot_rchigh | 3.969 mW, 1.737 uA | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ss_cold_highv | 3.842 mW, 0.870 uA | 6 mW, 5 uA (stated at typical) | within both |
| undershoot | channel | ss_cold_rclow | 0 %, tau_f 25.5 and 22.4 us, tail +0.24 % of peak | at most 2 % | met |
| undershoot | channel | ff_hot_lowv | 0 %, tau_f 31.3 and 29.5 us, tail +0.26 % | at most 2 % | met |
| undershoot | channel | ff_hot_rchigh | 0 %, tau_f 36.6 and 34.7 us, tail +0.15 % | at most 2 % | met |
| undershoot | channel | ss_cold_highv | 0 %, tau_f 28.4 and 26.5 us, tail +0.13 % | at most 2 % | met |

No row was missed at a crossing. The oppoints bench runs at the fixed tau code 3 and Iadj code 8,
as in sign-off, and prints the margins of the stacked CSA devices at +1 and -1 nA only. The least
margin is that of the output-leg sink XMS2, and XMC1 comes next with 50 mV
at ss_cold_rclow. The power rows are stated at the typical corner only, so the crossing figures are
compared with the same limits for information. The buffer sweep has no row of its own. The
undershoot is 0 % at every crossing because the tail at the end of the trace stays above the
baseline, so the pole-zero copy is slightly over-compensated there.

The tau trim reaches an end of its range at two crossings. At ff_hot_rchigh code 0 peaks at
1.607 us at 27 C, so the trim cannot reach 1.5 us, and the pulse peaks at 1.654 us at 70 C, which
leaves 0.22 us to the limit. At ss_cold_rclow code 6 is chosen and code 7 peaks at 1.557 us, one
step short of the top. Any further spread of R·C beyond these crossings would move the peaking
time without a code to correct it.

## Run times

Each run used one core while the 100-sample undershoot run used three more. A crossing took 62 to
75 s for inl, 19 to 30 s for oppoints, 45 to 68 s for pulse, 6 s for buffer_sweep, 46 to 60 s for
power and 50 to 70 s for undershoot. The whole target took about 17 minutes one run at a time.
