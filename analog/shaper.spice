* shaper, cr-rc4 with tau trim
.include analog/ota.spice
* Junction estimate on every MOS: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf).

* Build one stage resistor as a fixed part and three binary segments (0.12, 0.24 and 0.48 of
* nominal), each segment shorted by a transmission gate while its tau bit is low, so code 4 is
* nominal and codes 0 to 7 span 0.52 to 1.36 of it. The span covers the RC spread of the passives
* against the transistors (0.67 to 1.26 of nominal at the crossings) with a code to spare at each
* end. Terminal a goes to the virtual ground so the gates see a steady level near vref.
* Each segment is drawn as 1, 2 or 4 equal units of lone in series, so the trim steps track one
* another, and the fixed part as four such units and a shorter remainder. Every unit carries its own
* heads, worth 0.9 um of body, so lone is a unit's share of nominal less 0.9 um.
.subckt trim_res a b t0n t0p t1n t1p t2n t2p vdd vss lfix=100 lone=10 k=1
XRFOUR1 a f1 vss sky130_fd_pr__res_high_po w=0.35 l={lone} $ 0.48 of nominal in four units
XRFOUR2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRFOUR3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRFOUR4 f3 n4 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRTWO1 n4 w1 vss sky130_fd_pr__res_high_po w=0.35 l={lone} $ 0.24 of nominal in two units
XRTWO2 w1 n2 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRONE n2 n1 vss sky130_fd_pr__res_high_po w=0.35 l={lone} $ 0.12 of nominal
XRFIX1 n1 x1 vss sky130_fd_pr__res_high_po w=0.35 l={lone} $ 0.52 of nominal in four units and a remainder
XRFIX2 x1 x2 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRFIX3 x2 x3 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRFIX4 x3 x4 vss sky130_fd_pr__res_high_po w=0.35 l={lone}
XRFIX5 x4 b vss sky130_fd_pr__res_high_po w=0.35 l={lfix-4*(lone+0.9)}
* Scale every switch pair by k = 375 kohm / R so that each resistor carries the same on-resistance
* fraction: the switches barely conduct near 0.95 V, and equal fractions cancel in the gain ratios.
* The pmos carries the switch at ss cold, where the nmos sits below its body-raised threshold.
XMNFOUR a t2n n4 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.15 nf=1 ad={1.16*k} as={1.16*k} pd={8*k+0.6} ps={8*k+0.6} $ 4 um at 375 kohm
XMPFOUR a t2p n4 vdd sky130_fd_pr__pfet_01v8 w={40*k} l=0.15 nf=4 ad={11.6*k} as={11.6*k} pd={80*k+2.3} ps={80*k+2.3} $ 40 um at 375 kohm
XMNTWO n4 t1n n2 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.15 nf=1 ad={1.16*k} as={1.16*k} pd={8*k+0.6} ps={8*k+0.6} $ 4 um at 375 kohm
XMPTWO n4 t1p n2 vdd sky130_fd_pr__pfet_01v8 w={40*k} l=0.15 nf=4 ad={11.6*k} as={11.6*k} pd={80*k+2.3} ps={80*k+2.3} $ 40 um at 375 kohm
XMNONE n2 t0n n1 vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.15 nf=1 ad={1.16*k} as={1.16*k} pd={8*k+0.6} ps={8*k+0.6} $ 4 um at 375 kohm
XMPONE n2 t0p n1 vdd sky130_fd_pr__pfet_01v8 w={40*k} l=0.15 nf=4 ad={11.6*k} as={11.6*k} pd={80*k+2.3} ps={80*k+2.3} $ 40 um at 375 kohm
.ends trim_res

.subckt shaper vdd vss cr sh_out tau0 tau1 tau2 ib_shp hold boost

* bias input and mirrors
XMP0 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ wide so ib_shp sits about 1.1 V below vdd, within the sink's headroom
XMP1 nbias ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ 1:1, 10 uA into the nmos diode
XMP2 ng ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:4, 2.5 uA into the reference's diode
XMN0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low overdrive leaves the tails in saturation at ss cold

* Build vref from a weak-inversion vgs difference across XRS (about 2 uA, ptat, 1/R) mirrored into XRVR
* over a vgs multiplier. XRVR over XRS cancels the sheet resistance, the ptat part cancels the vgs
* temperature slope, and the ss to ff spread of the vgs is what remains (about 50 mV).
XMR1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ weak inversion at 2.5 uA
XMR2 pref ng sref vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ 8x XMR1 for a 90 mV difference
XRS sref vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 45.7 kohm, about 2 uA
XMR4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ long for a supply-independent mirror
XMR5 vref_raw pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6 $ 4x copy, so the output leg charges the 8 pF filter within START
XRVR vref_raw mref vss sky130_fd_pr__res_high_po w=0.35 l=20.07 $ 20.4 kohm, the ptat part of vref at 4x the current
XRMA mref gref vss sky130_fd_pr__res_high_po w=0.35 l=49.94 $ with XRMB multiplies the vgs by 1.29
XRMB gref vss vss sky130_fd_pr__res_high_po w=0.35 l=174.94 $ 175 kohm, about a third of the leg current
XMR3 mref gref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ long, weak inversion for a steady temperature slope; 4x wide for the 4x leg
XRFLT vref_raw vref vss sky130_fd_pr__res_high_po w=0.35 l=2009.1 $ 2 Mohm with 8 pF puts the corner at 10 kHz, below the shaper's band
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pF, its noise current from XRFLT stays small above 100 kHz

* Bypass the vref filter while hold or boost is high
* The filter's 16 us time constant would otherwise carry the kick that the saturated integrators
* couple into vref through the input pairs well past READY.
XIH1 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIH2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
XIH3 hold_p hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIH4 hold_p hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
XSFN vref_raw hold_p vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm against 8 pF, settles in well under a microsecond
XSFP vref_raw hold_b vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its charge cancels most of the NMOS's at release
XIB1 boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIB2 boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
XIB3 boost_p boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIB4 boost_p boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
XSBN vref_raw boost_p vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the hold bypass
XSBP vref_raw boost_b vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the hold bypass

* tau inputs, each through an inverter, complement from a second
XMIN0 t0n tau0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static line, minimum inverter
XMIP0 t0n tau0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2x for the weaker pmos
XMBN0 t0p t0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static line, minimum inverter
XMBP0 t0p t0n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2x for the weaker pmos
XMIN1 t1n tau1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static line, minimum inverter
XMIP1 t1n tau1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2x for the weaker pmos
XMBN1 t1p t1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static line, minimum inverter
XMBP1 t1p t1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2x for the weaker pmos
XMIN2 t2n tau2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static line, minimum inverter
XMIP2 t2n tau2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2x for the weaker pmos
XMBN2 t2p t2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static line, minimum inverter
XMBP2 t2p t2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2x for the weaker pmos

* cr resistor and integrator 1
XRCR vg1 cr t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=187.7 lone=42.6 k=1.0 $ 375 kohm with C2 = 1 pF gives tau_s
XRF1 vg1 out1 t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=1508.0 lone=347.3 k=0.125 $ 3 Mohm, gain of 8 over R_cr in front against R1's noise
XCF1 vg1 out1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 0.125 pF with 3 Mohm gives tau_s
XOTA1 vdd vss vref vg1 out1 nbias ota

* integrator 2, gain 0.95
XRI2 vg2 out1 t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=98.2 lone=22.0 k=1.9 $ 197.4 kohm, against the doubled first-stage gain
XRF2 vg2 out2 t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=93.3 lone=20.8 k=2.0 $ 187.5 kohm, 1.9 times the input resistor
* The feedback capacitors are arrays of the 0.125 pF unit of XCF1, so the four tau_s track. Each is
* written as its unit with m, which LVS matches against the drawn array.
XCF2 vg2 out2 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=16 $ 2 pF with 187.5 kohm gives tau_s
XOTA2 vdd vss vref vg2 out2 nbias ota

* integrator 3, gain 1.9
XRI3 vg3 out2 t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=98.3 lone=22.0 k=1.9 $ 197.4 kohm, sets the gain with the feedback resistor
XRF3 vg3 out3 t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=187.7 lone=42.6 k=1.0 $ 375.0 kohm, 1.9 times the input resistor
XCF3 vg3 out3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=8 $ 1 pF with 375 kohm gives tau_s
XOTA3 vdd vss vref vg3 out3 nbias ota

* integrator 4, gain 1.9
XRI4 vg4 out3 t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=197.5 lone=44.9 k=0.95 $ 394.7 kohm, sets the gain with the feedback resistor
XRF4 vg4 sh_out t0n t0p t1n t1p t2n t2p vdd vss trim_res lfix=376.3 lone=86.1 k=0.5 $ 750.0 kohm, 1.9 times the input resistor
XCF4 vg4 sh_out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=4 $ 0.5 pF with 750 kohm gives tau_s
XOTA4 vdd vss vref vg4 sh_out nbias ota

.ends shaper
