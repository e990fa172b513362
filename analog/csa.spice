* adapulse charge-sensitive amplifier
* MOS junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt csa vdd vss in csa_out hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f test_en test_out
* input device
XMIN a in vdd vdd sky130_fd_pr__pfet_01v8 w=2400 l=0.5 nf=480 ad=696 as=696 pd=5078 ps=5078 $ 1.2 mA, Cgg near a third of the detector

* full-current cascode
* Cascode the input drain at the full 1.2 mA so that its 3 pF of junction sits behind 1/gm of 15 mS.
XMC1 b vc1f a vdd sky130_fd_pr__pfet_01v8 w=960 l=0.25 nf=96 ad=278.4 as=278.4 pd=1975.68 ps=1975.68 $ 1.25 uA/um for a small vdsat, L for gm*ro near 15

* input-leg sink, part switched off during fast
XMS1 b nb1f ns1 vss sky130_fd_pr__nfet_01v8 w=390 l=2 nf=26 ad=113.1 as=113.1 pd=795.08 ps=795.08 $ 0.65 mA, 780 um2 of gate for low 1/f noise
XRS1 ns1 vss vss sky130_fd_pr__res_high_po w=5.73 l=12.27 $ 770 ohm, 0.5 V keeps the sink noise low
XSW1F b fast_b d1f vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ follows its gate, wide for a low VGS that leaves XMS1F its vdsat at 1.62 V
XMS1F d1f nb1f ns1f vss sky130_fd_pr__nfet_01v8 w=180 l=2 nf=12 ad=52.2 as=52.2 pd=366.96 ps=366.96 $ 0.3 mA moved to the output leg by fast, same density as XMS1
XRS1F ns1f vss vss sky130_fd_pr__res_high_po w=5.73 l=28.1 $ 1.67 kohm, same drop as XRS1

* output cascode
XMC2 csa_out vc2f b vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=40 ad=116 as=116 pd=823.2 ps=823.2 $ 0.63 uA/um, VSG near 1 V at ss and 0 C leaves vc2 room above XMN5

* output-leg sink
XMN2C csa_out nbcf d2 vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2 $ 0.63 uA/um for a small vdsat, lifts the sink output resistance for 80 dB
XMS2 d2 nb2f ns2 vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=40 ad=232 as=232 pd=1623.2 ps=1623.2 $ 250 uA in weak inversion for a large gm*Rs and a small vdsat
XRS2 ns2 vss vss sky130_fd_pr__res_high_po w=5.73 l=19.87 $ 1.2 kohm, 0.3 V

* START current
* Switch the START sinks at their drains, because a source switch leaves the gate capacitance hanging on the output.
XSW2F csa_out fast_p d2f vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 20 mV drop at 0.3 mA
XMS2F d2f nb2f ns2f vss sky130_fd_pr__nfet_01v8 w=480 l=2 nf=24 ad=139 as=139 pd=974 ps=974 $ 0.3 mA START current
XRS2F ns2f vss vss sky130_fd_pr__res_high_po w=5.73 l=16.3 $ 1 kohm, same drop as XRS2

* feedback capacitor
XCF in csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF unit, same as the C2 units

* hold switch
XHN in hold_p csa_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ about 150 ohm at V*
XHP in hold_b csa_out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ conducts when in is near vdd at wake-up

* hold compensation
* Add 16 pF to in only while hold is closed, because with a 5 pF detector the unity-gain loop crosses near the cascode poles.
XHCN in hold_p hc vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ series resistance sets a lead zero near 200 MHz
XHCP in hold_b hc vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ conducts when in is near vdd
XHCC vss hc vss vss sky130_fd_pr__nfet_01v8 w=225 l=10 nf=15 ad=65.3 as=65.3 pd=458.7 ps=458.7 $ 16 pF of gate at V*, 62 deg with a 5 pF detector

* hold charge dummies
* Take the switches' channel charge back off in with half-size dummies. Their gates switch one inverter
* later than the switches, so the dummies fill from the opened in node and not through the closed loop.
XHDN in hold_d in vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ half of XHN plus XHCN, about 27 fC
XHDP in hold_e in vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ half of XHP plus XHCP, about 6 fC

* trim test path
* Pass csa_out to test_out while test_en is high, for the Iadj trim's level and decay readings.
* Near half the supply at 1.62 V and 0 C both switches sit close to threshold, so they are sized
* for the tester's 22 pF to follow csa_out through the trim's decay reading.
XTN csa_out test_en test_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ with XTP at most 9.5 kohm at ss_cold, 0.2 us into 22 pF
XTP csa_out test_b test_out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ twice XTN for mobility
XTIN test_b test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XTIP test_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

.ends csa
