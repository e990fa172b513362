# Design failures

Each entry is a failure met while the channel was designed, with its cause and the fix that is in
the sources now. Every figure here comes from schematic simulations at the typical corner, in
the development runs of 2026-12-23 that each entry names, unless it names another corner or the
extracted core. The entries headed Open are not fixed yet.

## The channel never woke: nanoampere bias lines
In the first whole-channel run, `csa_out` ramped from 0.78 V to 1.64 V after `hold` opened and
stayed there, with the FCS gate node `x` stuck near 0.5 V and M1 sinking about 25 nA.
The Iadj unit and the I0 reference were 1 nA lines, and each fed a few hundred square microns of
gate (the Iadj DAC, the follower bias, the ten-unit I0 diode). At 1 nA such a node needs about a
millisecond to reach its operating point, so the follower's pull-down on `x` never came up within
the wake-up. The block-level bench had hidden this, because its ideal 1 nA sources had been on
since the operating point.
Fix: the bias block sources 100 nA on `iu_core` and `i0_core`, and the core divides them down.

## Bias-line noise swamped the input device
The first `.noise` run of the whole channel gave about 50 mV rms at `out`. The CSA's 0.65 mA
input-leg sink mirrors its 10 uA reference by about 65, so the noise of the reference diodes (in
the bias block, in the bench reference and in the CSA's own bias) reached the input leg multiplied
by the same ratio. Weighted by the shaper, the bias diodes made over 80 % of the noise power and
the input device 0.5 %.
Fix: low-pass filters of res_high_po and MOS capacitance on the CSA's bias gate lines, bypassed
while `hold` is high so that the bias still settles within START.

## Charge kick at hold release
Opening the hold switch and the 16 pF compensation switch put about 22 fC on Cf and moved
`csa_out` from 0.780 V to 0.997 V. In pull mode the FCS removes such an excursion only at the
leakage rate, so `csa_out` was still 5 mV off after 100 us.
Fix: half-size dummy devices on `in`, driven one gate delay later by the complementary phase,
absorb the channel charge. The kick is now under 1 fC in both comdir settings.

## Sequencer counts ran twice as fast
With the clock's adc_bridge thresholds at 0.3 and 0.7 of vdd, START lasted 0.7 us instead of
1.5 us. Between the thresholds the bridge outputs an unknown level, and Icarus counts both
0 to X and X to 1 as rising edges.
Fix: both thresholds at vdd/2.

## One analysis per deck with the sequencer
After `reset`, or after an `op` followed by `tran`, d_cosim reports mismatched port counts and
its outputs stay low, and an `op` followed by `tran` once hung. The awake level of `in`, which
the shot-noise capacitor must start from, therefore cannot come from an operating point in the
same deck.
Fix: the bench runner takes the awake operating point in a first run with static awake controls
in place of the sequencer, then runs the deck with the sequencer and that level.

## The shaper's reference held the output off its baseline past READY
After the first wake-up fix the baseline at `out` was still 17 mV off at READY. The 2 Mohm and
8 pF filter on vref started from zero at `en`, and the saturated integrators coupled a kick into
vref through their large input pairs as they recovered, which the filter then carried for its
16 us time constant. Bypassing the filter alone was not enough, because the reference's 2 uA
output leg could not charge the 8 pF within START.
Fix: the filter is bypassed while `hold` or `boost` is high, and the reference's output leg runs
at four times its current with its resistors scaled down to match.

## The push half's follower loop rang
With boost on at -1 nA, the local loop from `yp` through the follower to `xp` and back through
M3' had 1.4 degrees of margin at 1.8 MHz, and `yp` rang with a Q near 60. M3' carried about
100 nA against the follower's 20 nA, so the follower's pole sat at the loop's crossing. A loop
break at the M1 drain had reported 82 degrees, because this local loop lies inside it and only the
first unity crossing was read.
Fix: a MIM capacitor from `y` to `x` in each half lets `x` follow `y` directly at high frequency,
and the push follower is an NMOS whose bias sinks come from the Iadj unit.

## No operating point at the slow corner
The channel's operating point failed at ss_cold under gmin stepping, source stepping and the
transient start alike. The cause was one device size: the kit's nfet at w = 0.42 um and l = 20 um
returns NaN at the ss corner whenever its drain-source voltage is near zero, which the middle
devices of the 100 pA I0 stack always have.
Fix: the stack is made of w = 0.5 um devices. Every MOS size of the core was then checked at
drain-source voltages of 0 and 10 mV at all three corners.

## Negative pulses at the output
The first whole-channel pulses came out negative. The bench's test capacitor was driven by a
rising edge, which injects holes, while the anode collects electrons.
Fix: the injector drives the test capacitor with a falling edge.

## CSA gain collapsed at ss_cold in pull mode
Three attempts, each on the inl bench at ss_cold.
1. CI run of 2026-12-23 on the first channel: 31.9 mV/fC and 3.6 % INL at Iadj code 8. At 1.62 V
   the pull half held the CSA output near 0.44 V, below what the output-leg sink needs.
2. The CSA headroom repair (low-VSG M4, resized sinks and cascodes) gave 0.17 % at code 8.
3. With the first production trim (fastest code whose tau_f reached 20 us) the CI run of commit
   5aebbc9 read 4.07 %. The search picked code 13, which put the output back at 0.48 V.
A sweep of all codes at ss_cold showed why the search wandered. Iadj moves the CSA output by
25 mV a code but tau_f by a few percent, so its tau_f readings (37 to 148 us, or no decay at all)
came from the gain collapse below 0.55 V and not from the reset.
Fix: the Iadj trim now bisects for the CSA output level nearest half the supply, and then steps
the code down while tau_f is short of 20 us. INL at ss_cold reads 0.0098 % (codes 0 and 2) and
0.026 % at ff_hot (codes 15 and 11), `signoff sim` of commit 61a54c5.

## Push-mode baseline settled too slowly after boost
In the same run, at -1 nA on the push half, `out` stayed 11 to 19 mV off its awake level from
15 to 45 us at tt, while the pull half settled 8.9 us after release.
Cause: the I0 sink on `in` was a stack of three devices whose inner nodes kept their sleep levels
and carried under 1 pA for 30 us, while its copy on `cr` was one device and ran at once, so ten
times the missing 0.1 nA reached `out` (review case R5).
Fix: I0 is one 0.5/20 device on `in` and ten units of it on `cr`. The wakeup bench at tt then
read 14.74 us on the schematic.

## Cascoded M1 drain lowered the pull-mode CSA level
Cascoding M1 raised the M3 to M1 ratio by 4.5 to 7.7 %, which moved the pull-mode CSA output down
by 13 to 17 mV and, at ss_cold, into its low-gain region (a 15 mV peak for 20000 e).
Fix: XM3 resized from w=33 to w=31.

## XMC2 at minimum length lost open-loop gain
At l=0.15 the output cascode's gm·ro was about 7 and the gain at tt fell to 45.8 mV/fC.
Fix: XMC1 and XMC2 at l=0.25.

## Larger sink gates slowed the bias lines at wake-up
The resized sinks left `in` 3.1 mV from V* at hold release at tt. Fix: 20 uA replicas and
wider bypass switches on nb2, which bring it to 0.04 mV.

## The staircase upset the Iadj trim in the INL deck
The INL deck's charge staircase stepped during the trim transients, and every Iadj code read a
tau_f near 4 us. Fix: the staircase capacitor is near zero until the trim is done.

## The drawing lagged the repaired netlist
The core was first drawn (zero DRC errors in KLayout and Magic, LVS match) on the netlist of
commit 641e0e6. The CSA and FCS repairs changed device sizes and added devices afterwards, so LVS
failed until the layout table was updated.
Fix: layout/core.py follows analog/csa.spice and analog/fcs.spice device for device, and the
sign-off extraction fails on any mismatch before a bench runs.

## Magic's per-finger devices slowed every bench
Magic extracts a device for each finger, 936 in the core, and the trim deck took 173 s against
39 s on the schematic.
Fix: layout/fingers.py merges the fingers of one device back into one nf device wherever the
schematic has exactly one device on those nets, and keeps every capacitor (102 devices).

## The wake-up missed its limit on the extracted core
On the first extracted core the wakeup bench at tt read 44.99 us on the pull half (a -10 mV
tail at `out`) and 37.4 us on the push half (+130 mV from 10 to 30 us), against 14.74 us on the
schematic. Removing the extracted capacitors net by net (experiments on copies of the bench's
deck) traced both to `p1`, the source of the push half's lone cascode XMC1P, which carried 51 fF:
its own well and a track across the MIM section. On the push half `p1` left sleep at 0.80 V
against 1.59 V awake and charged at the 1 nA of M1P for about 30 us, while `p2` with ten times the
current was ready at once, so the copy on `cr` ran ahead. On the pull half the idle `p1` decayed
into `in` through XMC1P at C·nVt/t, 50 to 100 pA in the first 40 us, which M1 took and M2 copied
ten times onto `cr`.
Fix: switches join `d1` to `n2` and `p1` to `p2` while hold parks their half and while the half
is off, so the lone node leaves sleep at its copy's level and an idle half bleeds into `in` and
`cr` 1:10, which the copy cancels. The drawing moved XMC1P's well beside M1P, put XMC1 of the
pull half beside M1 and the lone drains on the tracks nearest the devices: `p1` 31.8 fF and `d1`
20.5 fF. The wakeup bench at tt on the extracted core then read 17.66 us (`signoff sim` of
commit 6e6dae4).

## The boosted follower loops lost their margin at ss_cold
With the production trim at ss_cold (Iadj codes 0 and 2), the stability bench on the schematic read
41.4 deg for the pull follower loop (0.1 nA, boost) and 34.0 deg for the push one, and 31 to 35 deg
on the extracted core. On the extracted core at tt the boosted FCS loop at 0.1 nA also fell to
31 deg while `d1` held 54 fF (see the wake-up entry above).
Attempts, each a `signoff sim` of the stability bench at ss_cold on the schematic:
1. Boosted follower sinks three times larger (540 nA more): push 42.7 deg, but the pull loop fell
   to 38.7 deg at 1 nA, whose crossing moved up towards the right-half-plane zero of XCFF.
2. The same with 2 pF on `yp`: push 36.5 deg. The load on `yp` slows the current mirror inside
   the main loop at 0.1 nA.
3. 1 pF from `y` to vss, and 0.5 pF on `yp` in place of 1 pF: pull 64.1 deg, push 46.2 deg.
4. As 3 with the push follower's boosted sink at 1.08 uA: pull 64.1 deg, push 53.6 deg.
Fix: the fourth, in the FCS bias cell. Boost lasts 5 us, so the larger sinks cost no active power.
The fourth attempt left the pull half's boosted FCS loop at 0.1 nA with 39.2 deg at tt on the
extracted core: the 1 pF on `y` slowed the M3 mirror inside the main loop, whose crossing at tt
(Iadj code 9) lies near 23 kHz. Loads between 0 and 1 pF on `y` and 0.1 to 0.4 pF for XCFF were
run on the extracted core at tt and ss_cold. The sources now hold 0.375 pF on `y`, 0.5 pF on
`yp` and 0.2 pF for XCFF, which read 46.6 deg at tt and 54.0 deg at ss_cold in those runs.

## The model's ENC read up to 9 % under the transistors'
The first cut of the model took tau_s from the peaking time, referred R_cr's noise as a current at
the first summing node, took each CSA sink alone with its gate on an ideal source, and counted only
the input device's gate capacitance on `in`. At tt it read 259.2 e against 253.2 e, with R_cr at
122 e where the noise bench's shares put about 50 e. With R_cr mended it read 7 to 9 % low at the
three corners (model bench runs of 2026-12-24 on the working tree before commit 617b806).
Causes: C2 blocks R_cr's noise below the CR corner, so it carries (w tau_s)^2, not 1 + (w tau_s)^2.
The sinks' gate lines are filtered by 6 and 24 Mohm, so above the filter corner the gate follows
the source through Cgs and the degeneration no longer holds the sink's noise down; the noise bench
showed up to 2.2 times the lone sink's noise at 10 kHz. The switches, dummies and FCS cascodes add
0.35 pF on `in`, and the five equal poles fitted at the peaking time fall 10 % under the real
transfer below 100 kHz and rise over it near 1 MHz.
Fix: tau_s and K are fitted to the AC transfer from `in` to `out` between 10 kHz and 3 MHz, each
group of sinks is simulated with its filtered gate line, the capacitance on `in` is measured on
copies of every device there, and the later integrators and the first integrator's amplifier got
terms of their own. The model then read 4.6 to 6.9 % low. The FCS cascodes, the cascode gate
lines, the amplifiers of integrators 2 to 4 and the buffer are still left out.

## The core's merged netlist entry stopped its own extraction
Once signoff/core.toml named build/extracted/core_fingers.spice as the core's netlist, `signoff
extract signoff/core.toml core` refused to run on a clean clone, because that file is made from the
extraction it was about to write (clean-clone CI of commit 4974244, stopped after 9 s).
Fix: the entry comes from a [vars] value that `make extract` sets empty.

## The planted hold fault voided the extraction, then stopped at the trim
In the clean-clone CI run of commit 95cebb0 the hold-inverted fault still patched the hold switch
in analog/csa.spice. That cell is drawn now, so its copy no longer matched the extraction and
function_tt gave no value. The patch now inverts the hold drive in the CSA bias cell, which is not
drawn. `signoff run signoff/adapulse.toml --only faults` on commit 57b5601 then stopped the
function bench with a trim error (no Iadj code reaches its target with the switch inverted), and
the sign-off counts no value as not caught. The trim now goes on at its nearest code (see the
entries on the trim below).

## CI over 30 minutes
The clean-clone CI run of commit 57b5601 was green but took 1895 s. signoff/adapulse.toml took
1887 s and signoff/core.toml 1498 s, run side by side on 8 cores. The core's noise bench took
1153 to 1480 s a corner there, against 244 to 291 s for the same bench in the channel's run,
because signoff/core.toml simulated Magic's extraction with one device for each finger.
Fix: signoff/core.toml simulates the merged extraction (build/extracted/core_fingers.spice) as the
channel's configuration does. The clean-clone CI run of commit 007ecda then took 1073 s, with
214 s for signoff/core.toml.

## The baseline moved after ready
In the CI run of 7ebee7b `ready` rose 14.74 us after release, but on the extracted core `out` left
its 5 mV band for the last time 20.47 us after release at ss_cold (-1 nA) and 20.85 us at ff_hot
(+1 nA), so the baseline was still moving while `ready` was high. `signoff sim` of the wakeup bench
at both corners on commit 0765b69 read the same figures. Copies of its decks in the run folder, with
every CSA bias line and the CSA output saved, and with chosen lines held at their awake levels from
the end of boost by a switch to an ideal source, traced two causes.

The bias input filter's bypass opened with the line filters at the end of boost. Its switch charge
stepped `ibf` by -0.09 mV at ss_cold, which moved every replica at once (`nb1` by +0.9 mV, `nb2` by
+0.6 mV) just as their own filters closed. The filtered lines then crept after them with time
constants of 120 to 260 us and carried V* with them, and the detector capacitance turns a drift of
V* of 1 to 2 uV/us into 30 to 50 pA at the input. `out` sat 5 to 7 mV low from 10 to 21 us at -1 nA
and 1.1 mV low until the end of the trace at +1 nA. Holding the five filtered lines at their awake
levels from the end of boost removed the drift of `in` at ss_cold.

The second cause is the step of the CSA output level when boost ends. M4 carries B times the
leakage through the Rs that boost had shorted by 90 %, so the level moves by about 0.9 B I_leak Rs
(150 to 250 mV at 1 nA), and the unboosted reset brings it back within about tau_f. M1's current
collapses and recovers meanwhile, and the gate node `x` rises by about 70 mV between 12 and 16 us.
On the extracted core `d1` carries 2.6 fF of wiring and `n2` 68 fF rather than ten times as much,
so the two cascode sources charge unequally and the copy on `cr` runs ahead of `in`. At ff_hot `out`
dipped by 7.4 mV 12 us after release and rose 8.3 mV above its level at 19.4 us, and still 5.8 mV
with every CSA bias line held. With the present bias cell and 4.2 fF added to `d1` in a copy of the
deck, the dip turned into +2.5 mV and the bump at 19.4 us fell from 9.0 to 4.0 mV, but a broad rise
of 9 mV remained between 13 and 18 us, so the moving CSA output reaches `out` by more than the
cascode sources alone. The filtered
output-leg sink line `nb2f` is also pulled by the moving CSA output: holding it alone halved the
-1 nA offset at ss_cold.

Fix: the bias input filter's bypass opens at hold release, so the replicas take their step while
the line filters are still bypassed and the filtered lines follow within BOOST. SETTLE lasts 14 us
(140 cycles), so `ready` rises 22.74 us after release, once the reset has brought the CSA output
back. `signoff sim` of commit db423cb read a largest excursion of `out` after `ready` of 2.92 mV at
ff_hot and 3.70 mV at ss_cold (-1 nA), and 0.42 mV at ss_cold (+1 nA) where the old trace held
-1.1 mV. At tt (the same circuits, runs on commit 7708cea) the baseline settled 10.6 and 11.2 us
after release, and in the ten mismatch samples at tt by 19.87 us at the latest, with at most 4.04 mV after `ready` (sample 7, a slow tail through
the pair's mismatch). The cold start read 3.48 mV at ff_hot and 0.40 mV at ss_cold after `ready`. The level step itself belongs to the FCS boost, and the `n2` wiring to the core's drawing.

## Open: the wake-up stretch row
The stretch row asks for `ready` and a settled baseline within 15 us of release. With the present
boost the baseline needs 12 to 14 us after boost ends (see the entry above), and boost ends 8.74 us
after release, so no choice of counts reaches 15 us while `out` stays within 5 mV once `ready` is
high. Three attempts, each a wake-up at ff_hot and ss_cold on the extracted core:
1. The counts of 7ebee7b, `ready` at 14.74 us: `out` strayed 8.33 mV (ff_hot, +1 nA) and 6.17 mV
   (ss_cold, -1 nA) after `ready`, in copies of the decks of the `signoff sim` runs of commit 0765b69.
2. The bias input filter's bypass on hold, counts unchanged (copies of those decks with the bias
   cell changed): 9.03 mV at ff_hot and 6.04 mV at ss_cold after 14.74 us.
3. Every filtered CSA bias line held at its awake level from the end of boost (the same copies):
   5.84 mV at ff_hot from the copy's cascode sources, and 2.34 mV at ss_cold. A bias line alone can
   therefore not bring the ff_hot excursion under 5 mV at 14.74 us.
Best figure: 22.74 us at every corner with the 5 mV excursion row met (commit db423cb). The row
needs a boost that leaves the CSA output level where the unboosted reset holds it.
## The hold fault still gave no value once the trim went on
With a trim that goes on at its nearest code, `signoff sim signoff/adapulse.toml function --corner
tt` on a copy with tests/faults/hold_inverted.patch (working tree of branch infra) counted 2 failed
searches and then stopped in the measurement: with the hold switch closed once awake, `out` only
drifts down by 13 mV after the charge, and the peak finder refuses a pulse of the wrong sign.
Fix: the function bench reports such a pulse as a negative gain. A second run then read
-8.161 mV/fC, and function_tt fails.

## ngspice notes split the operating-point bench's lines
The first run of the operating-point bench in every FCS state (`signoff sim signoff/adapulse.toml
oppoints --corner tt`, working tree of branch infra) stopped in its measurement, because ngspice
wrote "Note: Starting dynamic gmin stepping" into the middle of an echoed headroom line. Fix: the
bench runner keeps ngspice's standard error in a notes file of its own, as the model bench already
did, and looks for errors in both.

## Minimum test switches stalled the trim at ss_cold
With the trim's test path built from minimum switches (n 1/0.15, p 2/0.15), `signoff sim
signoff/adapulse.toml oppoints --corner ss_cold,ff_hot` (working tree of branch infra) counted a
failed search at ss_cold: the decay read at `test_out` gave no tau_f, so code 0 was kept. Near
half of 1.62 V at 0 C both switches sit close to threshold, and an operating point of the pair at
ss_cold put 95 kohm between `csa_out` and `test_out` at 0.8 V, about 2 us into the 22 pF of pad and
probe. Fix: n 10/0.15 and p 20/0.15, at most 9.5 kohm at ss_cold. `signoff sim
signoff/adapulse.toml noise --corner tt,ss_cold,ff_hot` then counted no failed search and read the
ENC of the channel before the test path (253.2, 241.3 and 275.9 e). Note that at ff_hot the decay
read through the pin runs about 1.4 % shorter than on `csa_out` itself (19.76 against 20.03 us at
code 11 for -1 nA), so the trim there picks code 9 for -1 nA where it picked 11, on the safe side
of 20 us.

## Headroom at 0.1 nA in the FCS states
The headroom row read -20.4, -28.7 and -71.2 mV at tt, ss_cold and ff_hot (`signoff sim
signoff/adapulse.toml oppoints --corner tt,ss_cold,ff_hot`, working tree of branch infra, with the
test path). At 1 nA every state held at least 27.8 mV (XMPA9 at ff_hot, boosted) and the stacked
CSA devices at least 41 mV. The misses were all at 0.1 nA: on the push half with boost on, XMPA9
had -20.4 mV at tt and XMPA1 -71.2 mV at ff_hot, which is the collapse of the push half's boost at
small leakage (R16 of the design review), and at ss_cold the CSA output left the range of its own
output cascodes. The level trim centres the CSA output at 1 nA, so what the output range must hold
is the spread of the level between 0.1 and 1 nA and across boost: 0.48 to 1.15 V at ss_cold,
against a window of about 0.56 to 1.10 V in which XMN2C and XMC2 keep 30 mV. Attempts, each a
`signoff sim signoff/adapulse.toml oppoints` at the three corners on the extracted core:
1. The repair of R16 (entry below), commit 00f161c: 60.91 mV at tt and 41.79 mV at ff_hot, met,
   but -36.39 mV at ss_cold: XMN2C at -0.1 nA boosted (CSA output 0.477 V), and XMC2 -15.2 mV at
   +0.1 nA unboosted (1.151 V). The six times larger I0 lowers the push half's boosted level.
2. On a copy: M4P at 2.5/2 in place of 10/1, which lifts the push levels by about 70 mV, and the
   XMC2 replica XMV2 three times wider, which lifts the cascode gate `vc2` and so the ceiling
   (layout redrawn and extracted): 21.32 mV at ss_cold, but 0.80 mV at tt, where the trim
   re-centred the 1 nA level and the boosted push level at -0.1 nA fell with it, and 14.08 mV at
   ff_hot, where the higher `vc2` squeezed XMC1.
Analysis: at ss_cold XMC1 keeps 69 mV and XMS2 55 to 80 mV, so moving the cascode gates can lend
each output cascode at most about 40 mV, against the 45 mV that XMC2 and the 66 mV that XMN2C
need. The spread itself has to shrink: a smaller boosted drop on the push half, or a level that
depends less on the leakage.
3. The push half's boosted I0 (entry "The push half's baseline crept after boost in mismatch
   samples" below) lifts the boosted push level, which cleared XMN2C: the row read 62.33 mV at
   tt and 42.7 mV at ff_hot, and -15.21 mV at ss_cold, now only XMC2 at +0.1 nA unboosted, with the
   pull level at 1 nA trimmed to half the supply (0.817 V at code 0) and 1.151 V at 0.1 nA.
Fix: the trim sets the pull half's level 40 mV under half the supply, which the pulses, rising
from the level, leave room for. `signoff sim signoff/adapulse.toml oppoints` at tt, ss_cold and
ff_hot on copies of the working tree then read 62.33, 63.34 and 42.7 mV (pull codes 11, 2 and
15). The README's results give the figures of the clean-clone CI run.

## The push half's boost collapsed at small leakage
With comdir high and boost on, the follower XMFP needs a larger VGS at its 1.1 uA boosted bias
than at its 20 nA one, and at -0.1 nA and tt it lifted `yp` to 52 mV below vdd. XM3P and the
Iadj sources on `yp` then ran in triode, and the boosted reset loop crossed at 2.86 kHz against
6.48 kHz unboosted, while the stability bench read 87 degrees for it (review case R16). Once
`yp` had its room (XMFP at w = 200 um), the same states read 25 to 30 degrees at tt, because the
push mirror at zero leakage runs on I0 alone, about 12 nA in XM3P, and its pole sat near the
boosted crossover. Attempts, each on the stability bench's operating point and loop gains at tt
(zero leakage, boosted) on copies of the extracted core and the FCS bias cell:
1. Boost currents of 200 nA and none in place of nine times Iadj: 25 and 36 degrees.
2. I0 three times larger: 43 degrees, 49.5 with Iadj unscaled during boost.
3. I0 about six times larger (0.52 to 0.78 nA over the corners) with Iadj unscaled: 57 to 62
   degrees at every corner, but the CSA output then fell by up to 0.5 V during boost, and the
   wakeup bench read 21.47 us at tt and 27.02 us at ff_hot, with `out` 19 mV off at `ready`.
4. As 3 with nine times Iadj kept, 0.25 pF on `yp` and a 2.16 uA boosted push follower bias:
   50.2 degrees at tt and 50.8 at ff_hot, and the wakeup bench read 17.03 and 20.65 us.
Fix: the fourth. The stability bench now runs the push half at zero leakage and fails a state in
which XM3, XM3P or an Iadj source has less than 0.1 V across it (fcs_headroom).

## The pull half's boost vanished at ss_cold
The level trim takes Iadj code 0 on the pull half at ss_cold, and the boost added nine times the
trimmed current, so the boosted loop crossed at 2.81 kHz against 1.84 kHz unboosted at 0.1 nA
(review case R18). A fixed boost current in place of nine times Iadj raised the CSA output to
1.68 V during boost at ff_hot (code 15), where the loop gain collapsed, because nine times Iadj is
what keeps that level across boost.
Fix: nine times Iadj stays, and a fixed 50 nA from the Iadj unit line is added while boosted.

## The FCS loops kept 50 degrees on the push follower
After the repairs of R16 and R18 the stability bench read 50.22, 52.02 and 50.70 degrees for the
push follower loop at tt, ss_cold and ff_hot, under the 52 degrees of the project row
fcs_stability_margin (review case R24); every other FCS loop held 53.2 degrees or more. Its loop
gain flattened at about -6 dB above 500 kHz, the divider of XCFFP (0.5 pF) into `yp`, and its phase
sat near -130 degrees from 30 to 200 kHz, so moving the crossover moved the margin very little.
Attempts, each `signoff sim signoff/adapulse.toml stability` on a copy of commit 00f161c with the
core redrawn and extracted, push follower margin at tt / ff_hot:
1. 0.35 and 0.4 pF on `yp` in place of 0.25 pF: 50.13 / 49.62 and 49.96 / 49.05 degrees; 0.15 pF:
   48.85 / 48.73.
2. Push follower bias 1.5 times larger (90 nA, and 3.24 uA boosted): 50.16 / 49.72.
3. XCFFP at 0.25 pF: 46.4 / 46.06 with the 60 nA unboosted follower bias, whose pole then sat near
   the crossover at 1 nA; 51.27 / 51.65 (51.46 at ss_cold) with 200 nA; XCFFP at 0.3 pF with
   150 nA: 49.55 / 49.7.
4. XCFFP at 0.25 pF with 300 nA: 54.11 / 54.65, and 54.11 at ss_cold (0.25 pF with 200 nA and
   0.35 pF on `yp`: 54.49 / 54.8; 0.2 pF with 300 nA: 54.84 / 55.43).
Fix: the fourth, with the core redrawn. The least FCS margin in those runs was 53.18 degrees (the
pull half's boosted reset loop at 0.1 nA and tt).

## The ENC stretch row missed at tt
In the CI run of 7ebee7b the ENC at tt read 253.2 e against the stretch row's 250 e. After the
input device (38 %) and the reset unit (17 %), the shaper's R1 and R_cr gave about 10 % of the
output noise. Fix: R1 at 3 Mohm with 0.125 pF for the same tau_s, which doubles the first
integrator's gain over R_cr and halves R1's share, with the second integrator's input resistor
doubled to hold the charge gain (commit 60bd3b3), and the tau trim's range recentred (R25).
Further room, not tried: larger filter capacitors on the CSA bias lines and on `nb2f`, and a
longer R1, which its parasitic capacitance limits. The README's results give the figures of the
clean-clone CI run.

## The push half's baseline crept after boost in mismatch samples
After the FCS margin repair (commit 5e66e1f) `signoff sim signoff/adapulse.toml wakeup` at tt,
ss_cold and ff_hot (copies of that commit's tree) read largest excursions of `out` after `ready` of
8.81 mV (tt sample 8), 10.06 mV (ss_cold sample 8) and 8.68 mV (ff_hot sample 8), and at ss_cold
sample 8 the baseline settled 43.4 us after release, over the 40 us limit; the nominal runs held
1.9 to 4.1 mV. All the misses were on the push half at -1 nA. The follower bias and XCFFP of that
commit were not the cause: in copies of the tt sample 8 deck with either or both at their old
values the largest deviation of `out` after `ready` from the trace's end stayed at 5.27 to
5.46 mV.
Copies of the decks with `csa_out` saved showed the CSA output at the end of boost 187 to 346 mV
under its awake level at every corner (tt -254, ss_cold -346, ff_hot -187 mV), brought back after
boost by the unboosted reset over tens of microseconds. The copy on `cr` hides that only as well as
M2P matches ten M1P units, so `out` carried 4 to 8 % of the CSA output's offset as a slow tail in
the mismatch samples. The boosted reset holds M1P at the leakage plus I0, so with 90 % of Rs shorted
the push level sits about 0.9 B (I_leak + I0) Rs lower, and nine times Iadj made up for that only
where the trim takes a high code (code 8 at ff_hot, 3 at tt, 0 at ss_cold). From V* at hold
release the CSA output can also rise no faster than the leakage plus I0 charge Cf.
Attempts, each in copies of the decks of those runs (-1 nA nominal and sample 8 at each corner,
and zero leakage at ff_hot from the wakeup_low bench):
1. A fixed boost current into `yp` from the `vpc` line, 0.5 to 1.5 uA, as on the pull half: the
   CSA output at the end of boost rose by only 30 to 80 mV, because the loop holds M1P's current
   and M4P's follows it.
2. I0 raised during boost by a switched copy of the `vpc` line into the I0 diode, 16 to 64 um of
   it: 64 um (9.8 nA of I0 at tt) left 0.7 mV at tt, but 4.7 mV at zero leakage and ff_hot, where
   the boosted level overshot by 0.3 V, and 48 um still 5.86 mV in ss_cold sample 8. I0 grows
   about twice as much at ff_hot as at ss_cold, while the nine times Iadj adds most at ff_hot, so
   no one size served both corners. A minimum switch leaked 19 nA into the diode at ff_hot when
   off; stacked switches of l = 1 um removed that.
3. BOOST at 8 and 10 us in place of 5 us, SETTLE shortened to keep `ready` at 22.74 us: ss_cold
   sample 8 read 6.18 and 6.25 mV, since the boosted level there is itself about 0.2 V low. An I0
   diode built of 150 I0 units, which would make the boosted I0 track the unit, left the 13 pF
   line so slow that I0 stayed near zero through boost.
Fix: the second with the push half's Iadj unscaled during boost, so that the boosted level no
longer gains most at ff_hot, and 80 um of boosted I0 source. In the copies: 3.72 mV in ss_cold
sample 8 (64 um: 4.75 mV, 0.75 mV nominal), and with 64 um 2.80 mV in ff_hot sample 8, 1.84 mV
in tt sample 8 and 0.94 mV at zero leakage and ff_hot. The figures of the whole benches are in the
README's results.

## The function bench's level check failed at ss_cold
The clean-clone CI run of commit 6b95668 failed function_level at ss_cold: `out` lay 1.149 mV above
its awake level when the charge entered at 40 us, 15 us after `ready`, against the row's 1 mV. The
pull half is trimmed lower since the headroom repair (code 2 in place of 0 at ss_cold), and the
function bench's trace, which starts from the awake operating point and not from a long sleep,
carried a tail of +4.1 mV at 16 us falling with about 28 us to +1.18 mV at 40 us. The wakeup
bench's own +1 nA trace at ss_cold lay within 0.55 mV after `ready` in the same run.
Fix: the charge enters at 60 us, 35 us after `ready`, and the trace runs to 68 us.


## The guard ring's contacts fell off the grid
The first substrate guard ring around a test row of the drawing primitives gave 164 KLayout
errors (ct.1_b, contacts 0.175 um wide). Its corners were taken from the cell's bounding box, so
the contacts centred between them sat on a 2.5 nm grid and each edge was rounded apart.
Fix: the ring's corners are rounded to 10 nm, which keeps every contact centre on 5 nm.

## Block configurations found no core
The first runs of signoff/bias.toml, signoff/shaper.toml and signoff/buffer.toml stopped at
"unknown subckt core", because the bench harness loaded only the blocks that were not drawn and
left the core to the configuration's cells. signoff/corebias.toml then stopped in
benches/run.py, which looked for the core's fcs nets in the cells alone.
Fix: the harness loads every block's schematic (a listed cell's own netlist comes first and
ngspice keeps it), and benches/run.py takes the schematic's fcs path where the cells hold no core.

## LVS compared the shaper's resistor units and capacitor arrays
The shaper's time-constant resistors were first drawn as chains of equal units against the
schematic's single resistor for each segment. LVS merges series resistors and compares their
summed length, and the "four" segment of XRCR read 170.4 um against 173.1 um. The feedback
capacitors drawn as 16, 8 and 4 units of the 0.125 pF MIM compared by area against one large
plate (963.48 against 990.36 um2 for XCF2).
Fix: trim_res in analog/shaper.spice is written as the same twelve resistors that the drawing holds
(eleven of lone and the fixed part's remainder), and XCF2 to XCF4 as the unit with m = 16, 8 and 4.
The capacitors grow by 0.6 to 0.8 %, and the rounded segment lengths move by at most 0.23 %.

## The buffer's zero resistor was below Magic's width
XRZ of the buffer was l = 0.5 um. Magic counts 80 nm at each end of a res_high_po body as contact
surround, so a 0.5 um body reads 0.34 um long and fails the 0.35 um minimum, and a body drawn
longer fails LVS, which compares the length.
Fix: XRZ is l = 0.51 um in the schematic and the drawing, about 11 ohm more on 1.15 kohm.

## The extracted shaper more than doubled a bench's time
With the shaper drawn, the function bench at tt took 227.5 s of CPU against 89.3 s with the
shaper as a schematic (trim 109.5 s against 52.3 s), in side-by-side copies. The step counts were
alike (26,233 against 26,206 time points), so each step cost more. Magic wrote 2,712 capacitors
for the shaper, 2,574 of them couplings between its 139 nets, most of them small couplings of one
track of the west bus to the lines that cross it, and 14 dummies with all four terminals on one net.
Lumping the couplings under 1 fF to ground without merging them still took 188.2 s.
Fix: layout/fingers.py drops the dummies whose four terminals share one net, which carry no
current and no charge, and for every block but the core moves each coupling under 1 fF to ground
at both its ends, one capacitor for each net to ground. The shaper keeps 461 capacitors, and the
function bench at tt took 132.8 s with the charge gain at 52.69 against 52.59 mV/fC on the full
extraction. The core keeps every coupling, because its own rows read them.

## A bypass track beside the filtered lines moved the baseline
In the first drawing of the core bias cell the wake-up excursion at ff_hot read 4.41 mV on the
extracted cell against 1.75 mV on the schematic. Runs with chosen capacitors removed traced it to
the byp_b track, which ran beside nb1 and nbc for about 190 um (8 fF to each), so the bypass edge
at the end of BOOST kicked both lines after their filters had closed.
Fix: the bypass and hold tracks are shielded by vss tracks on both sides. The excursion at ff_hot
then read 3.66 mV.

## The boosted pull loop lost its margin on the drawn core bias cell
With every block drawn, the stability bench's worst case, the pull half at 0.1 nA with boost on,
read 50.9 deg at tt and 51.3 deg at ss_cold against the project's 52 deg (53.8 deg at tt with the
core bias cell as a schematic). Runs with chosen capacitors of the extraction removed put the loss
on the inner nodes of the Iadj sinks: with those nodes' capacitors removed the case read 53.7 deg
at tt, with those on y or x removed 51.0 and 50.9 deg. While boosted, the switch XSNA9 hangs qn9
(62 fF) and XSNB hangs qnb (39 fF) on y, mostly the lines from their rows across the west bus.
Attempts, each with the stability bench at tt and ss_cold:
1. The tracks of qn9, qnb, qf9 and qp9 placed next to the rows: qn9 fell to 16 fF and qnb to
   10 fF, and the case read 52.4 deg at tt but 51.4 deg at ss_cold.
2. With that, XCY at 9.5 um a side (0.19 pF): 52.7 and 51.8 deg.
3. With that, XCY at 9 um a side (0.17 pF): 52.9 and 52.3 deg, the follower loop of the pull half
   54.9 deg at tt.
Fix: the third. XCY makes up for the 43 fF that the drawn cell adds on y and its switches' nodes.

## The model found no trim_res once the shaper was drawn
The clean-clone CI run of commit 1a5a0c5 ended SIGNOFF FAIL on signoff/adapulse.toml: model_enc
gave no value at any corner, because the model's device runs copy the shaper's trim resistors as
trim_res instances, and the cells held only the flat drawn shaper.
Fix: the device runs load the shaper's schematic after the cells, for trim_res and ota. ngspice
keeps the cells' own shaper.

## CI over 30 minutes with every block drawn
The same run took 1940 s on 8 cores. signoff/adapulse.toml took 1906 s, of which 1629 s for its rows
and 276 s for its planted faults, while the five block configurations ran beside it at the same
priority and took 297 to 486 s. The machine stayed loaded near eight runnable jobs throughout, so
the blocks' runs took their cores from the channel's, and during the faults phase only four
cores were busy.
Fix: the blocks' runs go at the lowest priority and take the cores that the channel's run leaves
idle, and each planted fault rebuilds only its own block. The clean-clone CI run of commit 0bb1794
took 1652 s, with 1617 s for signoff/adapulse.toml.
