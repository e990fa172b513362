* output buffer, class-ab follower into 5 pF
* Junction estimate on every MOS: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf).

.subckt buffer vdd vss sh_out out ib_buf

* bias input and mirrors
XMPB ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ wide so ib_buf sits about 1.1 V below vdd
XMPN nbias ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ 1:2, 5 uA into the nmos diode
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low overdrive so the tail holds at 0.75 V input

* folding-source bias, degenerated like the sources
XMNF pfold nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 2.5x the diode, 12.5 uA
XMPF pfold pfold sf vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ replica of one folding source
XRF vdd sf vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm, replica of the source resistors

* Bias the cascode gates one long pmos diode below vdd. Its vsg exceeds the cascodes' by 0.5 to
* 0.6 V, the room the degenerated folding sources need. At tt and ss cold vcas bottoms out near
* vss, which still leaves the folding sources 0.2 V above their vdsat at ss cold.
XMPC vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ narrow and long for a high vsg
XMNC vcas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ half the diode, 2.5 uA at most

* input pair, folded
XM1 fb sh_out tail vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ weak inversion for gm and low vgs, 120 um2 against 1/f noise
XM2 fa out tail vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ weak inversion for gm and low vgs, 120 um2 against 1/f noise
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 3x the diode, 15 uA

* folding sources, degenerated against their noise
XRTA vdd sa vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm, 0.2 V at 12.5 uA
XRTB vdd sb vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm, 0.2 V at 12.5 uA
XMTA fa pfold sa vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 12.5 uA, 7.5 of it to the pair
XMTB fb pfold sb vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 12.5 uA, 7.5 of it to the pair

* cascodes and mirror
XMCA da vcas fa vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 5 uA, wide for low vsg
XMCB y vcas fb vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 5 uA, wide for low vsg
XMMA da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ long, strong inversion for low gm and 1/f noise
XMMB y da vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ matches the diode

* pull-down, driven by the first stage
XMN out y vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ 20 units of the replica, 82 uA quiescent

* Subtract the replica's current from Ic and mirror the rest 24x into the pull-up, so that
* Iq = 24 Ic / (1 + 24/20), about 82 uA, and the pull-up can source up to 24 Ic.
XMNS z y vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ one unit of the pull-down, 1/20 of its current
XMPI z ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 3:4, Ic = 7.5 uA
XMND z z vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ carries Ic less the replica, 3.4 uA
XMNM xd z vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2 $ 2x the diode
XMPD xd xd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ one unit of the pull-up

* Slow the pull-up's control to about 200 kHz: the mirror path multiplies the replica's noise by
* 24, and the miller loop needs only the direct pull-down at high frequency.
XRX xd x vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm
XCX x vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, with the gate about 2.3 pF
XMP out x vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=247.0 ps=247.0 $ 12 units, 82 uA quiescent, saturated up to 1.35 V out at ss cold

* miller compensation
* XRZ is drawn 0.51 um long, 10 nm over the design value: Magic's rules read 80 nm of each end as
* contact surround, and a shorter body falls under the 0.35 um minimum width. It adds 1 % to XRZ.
XRZ y yz vss sky130_fd_pr__res_high_po w=0.35 l=0.51 $ about 1.5 kohm, a little above 1/gm of the pull-down
XCC yz out sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, crossover near 3 MHz; its kT/C sets the noise

.ends buffer
