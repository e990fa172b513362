* adapulse bias and power-down gating

* Junction estimate on every MOS: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf).
.subckt bias vdd vss iref en ib_core ib_shp ib_buf iu_core i0_core

* Buffer the enable
XMsleepp sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l=0.5 keeps the sleeping leakage low; speed is no concern
XMsleepn sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, l=0.5 for leakage
XMawakep awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the first stage
XMawaken awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the first stage

* Gate the reference input
XMgate iref awake ngate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 mV drop at 10 uA, l=0.5 against leakage when off
XMpark iref awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds iref at vdd; the reference stops by itself there
XMclamp ngate sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the NMOS mirror gate to vss

* Mirror 10 uA sinks
XMdiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ l=2 for output resistance and 1 % matching; about 0.2 V overdrive
XMcore ib_core ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit copy of the diode
XMshp ib_shp ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit copy of the diode
XMbuf ib_buf ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit copy of the diode

* Divide down to 100 nA
XMdivide pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=11.6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a hundredth of the diode, l set at tt for the narrow-width shift
XMpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=2 nf=10 ad=1.62 as=1.62 pd=17 ps=17 $ 100 nA; l=2 keeps the gate line fast, it settles within 1 us of en
XMpark_pgate pgate awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the PMOS mirror gate to vdd

* Source 100 nA units
* The core divides these down itself. A 1 nA line would take milliseconds to charge the gates it feeds.
XMiu iu_core pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=2 nf=10 ad=1.62 as=1.62 pd=17 ps=17 $ copy of the diode
XMi0 i0_core pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=2 nf=10 ad=1.62 as=1.62 pd=17 ps=17 $ copy of the diode
.ends
