* adapulse CSA bias and controls
* MOS junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt csa_bias vdd vss hold fast boost ib_core nb3 hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f
* control inverters
XIH1 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIH2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIH3 hold_p hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIH4 hold_p hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIH5 hold_d hold_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, delays the dummy gates
XIH6 hold_d hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIH7 hold_e hold_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIH8 hold_e hold_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIF1 fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIF2 fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIF3 fast_p fast_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIF4 fast_p fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* bypass control, closed while hold or boost is high
XBY1 byp_s hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair of the NOR
XBY2 byp_b boost byp_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair of the NOR
XBY3 byp_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XBY4 byp_b boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XBY5 byp_p byp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XBY6 byp_p byp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* bias input
XMB0 ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 10 uA diode, wide so the pin sits about 1.05 V below vdd

* bias input filter
* Low-pass the diode line once more before it fans out, because every copy below multiplies the
* reference and mirror noise of ib_core by the 95x and 25x sink ratios.
* Open this bypass at hold release, ahead of the line filters. Its switch charge steps ibf by about
* 0.1 mV and every replica by up to 1 mV, which the line filters still follow within BOOST. The same
* step after their bypass opens drifts V* for hundreds of microseconds.
XRFIB ib_core ibf vss sky130_fd_pr__res_high_po w=0.35 l=24085 $ 24 Mohm, 0.5 kHz with 14 pF of cap and gate
XCFIB vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ 12 pF, small so the line slews within 1 us of en
XBNIB ib_core hold_p ibf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
XBPIB ib_core hold_b ibf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, conducts near vdd
XMB1 nb1 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 20 uA, so the replica drives the 11 pF line fast enough
XMB2 nb2 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 20 uA, so the replica drives the 20 pF line fast enough
XMB3 nb3 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 10 uA to the cascode bias sinks

* input-leg sink replica
XMR1 nb1 nb1 nr1 vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ same density as XMS1
XRR1 nr1 vss vss sky130_fd_pr__res_high_po w=0.35 l=24.12 $ 25 kohm, 0.5 V like XRS1

* output-leg sink replica
XMR2 nb2 nb2 nr2 vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ same density as XMS2
XRR2 nr2 vss vss sky130_fd_pr__res_high_po w=0.35 l=14.08 $ 15 kohm, 0.3 V like XRS2

* output-leg cascode bias
XMB4 nbc ibf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 10 uA to the cascode replica
XMRC nbc nbc nrc vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ replica of XMN2C at 0.63 uA/um
XRRC nrc vss vss sky130_fd_pr__res_high_po w=0.35 l=44.29 $ 45 kohm splits the room between XMS2 and XMN2C at ss and 0 C

* PMOS cascode gate bias
* Sink the replica currents without degeneration, because vc2 sits only about 0.3 V above vss.
XMN3 nb3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 10 uA diode
XMN4 vc1 nb3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 10 uA, weak inversion, saturated down to 0.12 V
XMN5 vc2 nb3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 10 uA, weak inversion, saturated down to 0.12 V
XRV1 vdd nv1 vss sky130_fd_pr__res_high_po w=0.35 l=22.11 $ 23 kohm, 0.23 V across the input device
XMV1 vc1 vc1 nv1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of XMC1 at 1.25 uA/um
XRV2 vdd nv2 vss sky130_fd_pr__res_high_po w=0.35 l=43.19 $ 44 kohm, another 0.21 V across XMC1
XMV2 vc2 vc2 nv2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ replica of XMC2 at 0.63 uA/um

* bias line filters
* Low-pass every gate line of the signal path at a few kHz, because the replica and mirror noise
* otherwise outweighs the input device after shaping. The bypass gates short the resistors through
* START, ALIGN and BOOST: the lines slew within START and reach their level to a few microvolts before
* the bypass opens, since any later drift of V* reaches csa_out multiplied by Cdet/Cf.
XRFNB1 nb1 nb1f vss sky130_fd_pr__res_high_po w=0.35 l=24085 $ 24 Mohm, 0.6 kHz with 11 pF; its own noise falls with R at a fixed C
XCFNB1 vss nb1f vss vss sky130_fd_pr__nfet_01v8 w=33 l=20 nf=3 ad=9.57 as=9.57 pd=67.74 ps=67.74 $ 5 pF, with 6 pF of sink gates the replica settles the line with a 0.35 us time constant before hold opens
XBNNB1 nb1 byp_p nb1f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
XBPNB1 nb1 byp_b nb1f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, conducts near vdd
XRFVC1 vc1 vc1f vss sky130_fd_pr__res_high_po w=0.35 l=6018.366 $ 6 Mohm, 2.5 kHz with 10.6 pF; XMN3 and XMN4 noise reach in through the XMIN drain
XCFVC1 vdd vc1f vdd vdd sky130_fd_pr__pfet_01v8 w=67 l=20 nf=6 ad=19.43 as=19.43 pd=137.48 ps=137.48 $ 10 pF, charged in 1.1 us at 10 uA
XBNVC1 vc1 byp_p vc1f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
XBPVC1 vc1 byp_b vc1f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, conducts near vdd
XRFNB2 nb2 nb2f vss sky130_fd_pr__res_high_po w=0.35 l=6018.366 $ 6 Mohm, 1.3 kHz with the 20 pF of sink gates
XBNNB2 nb2 byp_p nb2f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bypass, wide for the 20 pF line at 1.62 V
XBPNB2 nb2 byp_b nb2f vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bypass, conducts near vdd
XRFNBC nbc nbcf vss sky130_fd_pr__res_high_po w=0.35 l=1002.578 $ 1 Mohm, 15 kHz; the cascode gate needs less
XCFNBC vss nbcf vss vss sky130_fd_pr__nfet_01v8 w=67 l=20 nf=6 ad=19.43 as=19.43 pd=137.48 ps=137.48 $ 10 pF
XBNNBC nbc byp_p nbcf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
XBPNBC nbc byp_b nbcf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, conducts near vdd
XRFVC2 vc2 vc2f vss sky130_fd_pr__res_high_po w=0.35 l=2006.122 $ 2 Mohm, 15 kHz; the cascode gate needs less
XCFVC2 vdd vc2f vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=20 nf=3 ad=9.57 as=9.57 pd=67.74 ps=67.74 $ 5 pF, charged in 0.9 us at 10 uA
XBNVC2 vc2 byp_p vc2f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
XBPVC2 vc2 byp_b vc2f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, conducts near vdd

.ends csa_bias
