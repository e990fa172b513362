* adapulse FCS bias, Iadj DAC and controls
* MOS junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt fcs_bias vdd vss cr x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b comdir iadj0 iadj1 iadj2 iadj3 boost hold iu_core nbias

* control inverters
XICD1N cd_b comdir vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XICD1P cd_b comdir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XICD2N cd_p cd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XICD2P cd_p cd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIBS1N bst_b boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIBS1P bst_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIBS2N bst_p bst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIBS2P bst_p bst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIHD1N hd_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIHD1P hd_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIHD2N hd_p hd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIHD2P hd_p hd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA01N iadj0_b iadj0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA01P iadj0_b iadj0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA02N iadj0_p iadj0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA02P iadj0_p iadj0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA11N iadj1_b iadj1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA11P iadj1_b iadj1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA12N iadj1_p iadj1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA12P iadj1_p iadj1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA21N iadj2_b iadj2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA21P iadj2_b iadj2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA22N iadj2_p iadj2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA22P iadj2_p iadj2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA31N iadj3_b iadj3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA31P iadj3_b iadj3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XIA32N iadj3_p iadj3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XIA32P iadj3_p iadj3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* Iadj unit
* Take the 100 nA line into a diode of ten 10 nA units and copy it down. The gate area on iu_core stays
* near 50 um2, so the line reaches its level within about a microsecond of en.
* Every mirror device on iu_core and ia is built from fingers of the same width, because narrow
* devices carry more current per micron.
XMU iu_core iu_core vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ 100 nA diode, ten units of w=1 l=1

* Iadj DAC, 10 nA per LSB
XSD0 ia iadj0_p d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch
XD0 d0 iu_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA, 1 unit
XSD1 ia iadj1_p d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch
XD1 d1 iu_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 20 nA, 2 units
XSD2 ia iadj2_p d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch
XD2 d2 iu_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 40 nA, 4 units
XSD3 ia iadj3_p d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch
XD3 d3 iu_core vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 80 nA, 8 units
XMPA ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC sum diode, up to 150 nA, small for a fast ia line

* Iadj into the pull half, times ten during boost
XMPA2 na ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC sum
XMNA na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the pull-side sink
XMNA1 y na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Iadj sunk from y
XSNA9 y bst_p qn9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMNA9 qn9 na vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=9 ad=2.61 as=2.61 pd=23.22 ps=23.22 $ nine more Iadj while boosted, matches Rs/10

* fixed boost floor on the pull half
* Add a boost current that does not scale with the code. The level trim takes code 0 at ss_cold, and
* nine times the DAC sum then left the loop as slow as unboosted.
XSNB y bst_p qnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMNB qnb iu_core vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 50 nA, more lowers the margin at 0.1 nA and tt

* Iadj into the push half
* Unscaled during boost: nine more Iadj lifted the boosted push level by 0.9 Iadj Rs, up to 150 mV
* at ff_hot (code 8) and nothing at ss_cold (code 0), which the boosted I0 below could not cover at
* both ends. The boosted I0 holds the push level across boost in its place.
XMPA1 yp ia vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Iadj sourced into yp

* follower bias, 20 nA and 200 nA boosted
XMFB1 x iu_core vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 20 nA puts the x pole ten times above the loop crossover
XSFB9 x bst_p qf9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMFB9 qf9 iu_core vss vss sky130_fd_pr__nfet_01v8 w=54 l=1 nf=54 ad=15.66 as=15.66 pd=139.32 ps=139.32 $ 540 nA more: at 180 nA the boosted follower loop had 41 deg at ss_cold
XMPFB1 xp iu_core vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4 $ 300 nA puts the xp pole above the unboosted push follower loop at 1 nA, its fastest
XSPFB9 xp bst_p qp9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMPFB9 qp9 iu_core vss vss sky130_fd_pr__nfet_01v8 w=216 l=1 nf=216 ad=62.64 as=62.64 pd=557.28 ps=557.28 $ 2.16 uA more: the xp pole above the boosted follower loop at zero leakage and ff_hot

* follower loop loads
* XCFF and XCFFP also couple x back into y and xp into yp, against M3 and XM3P, which puts a
* right-half-plane zero at gm3/CFF. Without more capacitance on y and yp the loops through the
* followers crossed near that zero. The load also slows the current mirror inside the main loop,
* which at 0.1 nA and boost needs it small, so each node gets a fraction of a picofarad, with a
* stronger boosted follower and a smaller XCFF in the core.
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.17 pF, and the drawn cell adds 43 fF on y and its boost switches' nodes: more slows the mirror inside the boosted main loop at 0.1 nA
XCYP yp vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF: the boosted I0 makes XM3P ten times faster during boost, so 0.25 pF left the boosted push follower loop 46 deg at ff_hot

* cascode gates
* Take both gates from 1 uA diodes at a fixed density, so that the M1 and M2 drains sit about 0.3 V
* inside each rail, below V* and vref on the pull half and above them on the push half at every corner.
XMVS vpc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1 uA, a tenth of the CSA bias diode
XMVR vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ VSG 0.3 V above XMC1P at 1 nA
XMVP vnc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of the 1 uA
XMVN vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VGS 0.27 V above XMC1 at 1 nA

* push-mode floor sink I0
* Copy the 100 nA line down by width and length. Its error moves only I0, never the ratio of in to cr.
XI0D i0_core i0_core vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 100 nA diode; I0 near 0.6 nA keeps the push mirror fast at zero leakage
XCLI0 i0_core cd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
* Boosted I0 on the push half
* Raise I0 during boost in push mode (6.7, 9.8 and 14 nA at ss_cold, tt and ff_hot with 64 um of
* source). The boosted reset loop holds the M1P current at the leakage plus I0, and with I0 alone
* the push half's boosted level sat 0.19 to 0.35 V at 1 nA under its unboosted one, which the slow
* unboosted reset then brought back after boost while any copy mismatch put a tail of up to 10 mV
* on `out` past ready. The extra I0 also lets the CSA output
* rise faster than the leakage alone allows from V* after hold release. The stacked long switches
* keep the source off when awake: a minimum switch leaked 19 nA into the diode at ff_hot.
XSI0B i0_core bst_b qi0 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost switch, long for a low off current
XSI0C qi0 cd_b qi1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ push mode only, stacked with the boost switch
XMI0B qi1 vpc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ ten copies of the 1 uA XMVR line into the I0 diode; 64 um left 4.75 mV on out after ready in the worst ss_cold sample, 80 um 3.72 mV

.ends fcs_bias
