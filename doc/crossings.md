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

Every figure below comes from the extracted core beside the schematics of the other blocks, on the
circuits and drawing of commit 08612e1 (2026-12-24). `make crossings CROSSING_JOBS=4` ran
`signoff sim crossings/adapulse.toml BENCH --corner CROSSING --samples 0 -j 1` for each bench and
crossing, the operating points included, which the finger merge now lets run on the extracted
core. The noise, function, wakeup, startup and stability benches were not run at the crossings. The
inl, pulse, oppoints and undershoot benches run the production trim, so their codes are given as
tau and Iadj for +1 nA and -1 nA. No mismatch sample was run at the crossings.

| Bench | Block | Crossing | Figures | Limit | Status |
|---|---|---|---|---|---|
| inl | CSA and FCS | ss_cold_rclow | 0.1876 %, codes 6, 5, 1 | at most 0.5 % | met |
| inl | CSA and FCS | ff_hot_lowv | 0.0139 %, codes 3, 12, 1 | at most 0.5 % | met |
| inl | CSA and FCS | ff_hot_rchigh | 0.0020 %, codes 1, 14, 4 | at most 0.5 % | met |
| inl | CSA and FCS | ss_cold_highv | 0.0330 %, codes 4, 11, 6 | at most 0.5 % | met |
| oppoints | CSA and FCS | ss_cold_rclow | csa_out 1.025 and 0.566 V at +10 pA (pull, push), least VDS less vdsat 41.1 mV (XMS2, -0.1 nA unboosted) over 116 device states | 30 mV (the headroom row, which the crossings configuration does not hold) | every stacked device saturated |
| oppoints | CSA and FCS | ff_hot_lowv | csa_out 1.185 and 0.533 V at +10 pA, least 32.2 mV (XMN2C, -0.1 nA unboosted) | 30 mV, as above | every stacked device saturated |
| oppoints | CSA and FCS | ff_hot_rchigh | csa_out 1.652 and 0.700 V at +10 pA, least 83.0 mV (XMS2, -0.1 nA unboosted) | 30 mV, as above | every stacked device saturated |
| oppoints | CSA and FCS | ss_cold_highv | csa_out 1.208 and 0.729 V at +10 pA, least 66.7 mV (XMS2, -0.1 nA unboosted) | 30 mV, as above | every stacked device saturated |
| pulse | shaper | ss_cold_rclow | 1.458 us, tau code 6 | 1.125 to 1.875 us | met |
| pulse | shaper | ff_hot_lowv | 1.544 us, tau code 3 | 1.125 to 1.875 us | met |
| pulse | shaper | ff_hot_rchigh | 1.470 us, tau code 1 | 1.125 to 1.875 us | met |
| pulse | shaper | ss_cold_highv | 1.550 us, tau code 4 | 1.125 to 1.875 us | met |
| buffer_sweep | buffer | all four | follows within 1 mV from 0.6 to 1.4 V, gain error 0.003 to 0.004 %, offset -0.06 to -0.10 mV at 0.95 V | none (planned range 0.75 to 1.35 V) | follows over the planned range |
| power | bias | ss_cold_rclow | 3.007 mW active, 0.862 uA asleep | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ff_hot_lowv | 3.119 mW, 1.335 uA | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ff_hot_rchigh | 3.972 mW, 1.736 uA | 6 mW, 5 uA (stated at typical) | within both |
| power | bias | ss_cold_highv | 3.845 mW, 0.866 uA | 6 mW, 5 uA (stated at typical) | within both |
| undershoot | channel | ss_cold_rclow | 0 %, tau_f 27.97 and 23.88 us (+1 and -1 nA) | at most 2 % | met |
| undershoot | channel | ff_hot_lowv | 0 %, tau_f 34.44 and 33.53 us | at most 2 % | met |
| undershoot | channel | ff_hot_rchigh | 0 %, tau_f 39.69 and 38.37 us | at most 2 % | met |
| undershoot | channel | ss_cold_highv | 0 %, tau_f 30.97 and 27.67 us | at most 2 % | met |

No row was missed at a crossing. The tau trim now keeps a code to spare at both ends of its range
at every crossing: it picks code 6 of 0 to 7 at ss_cold_rclow, where passives run low, and code 1
at ff_hot_rchigh, where they run high (code 6 and code 0 in the run of commit 87e0ea6). The Iadj trim
picks code 14 of 15 for +1 nA at ff_hot_rchigh. The power rows are stated at the typical corner
only, so the crossing figures are compared with the same limits for information. The buffer sweep
has no row of its own. Every tau_f after the trim is above the plan's 20 us budget.

## Run times

The target ran four benches at a time on 8 cores and took 8 minutes 25 s. A crossing took 114 to
136 s for inl, 110 to 146 s for oppoints, 69 to 91 s for pulse, 6 to 8 s for buffer_sweep, 56 to
67 s for power and 69 to 88 s for undershoot.
