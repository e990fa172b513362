* adapulse FCS reset with pole-zero pair
* MOS junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt fcs vdd vss in csa_out cr x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b
* pull half
XMF vdd y x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower drives the 1 pF of gate on x
XM3 y x vss vss sky130_fd_pr__nfet_01v8 w=31 l=2 nf=5 ad=8.99 as=8.99 pd=64.9 ps=64.9 $ B = 100 against the M1 unit at its cascoded drain, set from the operating point
XM4 y csa_out s4 s4 sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ own well, short L, weak inversion: VSG near 0.6 V at ss and 0 C
XRSA s4 rm vss sky130_fd_pr__res_high_po w=0.35 l=190 $ part of Rs kept during boost, tau_f near 3.5 us: shorter left 49 deg at 0.1 nA and tt
XRSB rm rt vss sky130_fd_pr__res_high_po w=0.35 l=1815.155 $ Rs = 2 Mohm with B = 100 keeps M4 near 100 nA at 1 nA of leakage
XSB rm bst_b rt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost shorts 90% of Rs
XEN rt cd_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens Rs in push mode
* Tie y to x through a capacitor, because the follower pole sits near the unity crossing of the local
* loop y -> x -> M3 -> y; the feed-forward path caps the follower lag. Half the x load is enough
* once the boosted follower runs at 560 nA.
XCFF y x sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: larger puts its right-half-plane zero gm3/CFF near the boosted crossing
XM1 d1 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 8 um2 for about 4% pair mismatch
* Cascode M1 and the M2 units from the one gate vnc at the same current density, so that both drains
* sit at one level below V* and vref at every corner.
XMC1 in vnc d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its source node is a pole of the loop at 0.1 nA
* M2 units, each an instance of the M1 unit
XM2A n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2B n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2C n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2D n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2E n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2F n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2G n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2H n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2I n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XM2J n2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1 unit
XMC2 cr vnc n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ ten XMC1 fingers, so n2 sits at d1
XCLX x cd_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XCLY y cd_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* push half
* Shift xp down from yp with an NMOS follower, so that yp sits near vdd and M4P and Rs keep their room at 1.62 V and 0 C.
XMFP vdd yp xp vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ weak inversion at its boosted 1.1 uA, so M3P and the Iadj sources keep 0.2 V at zero leakage
XM3P yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ B = 100 against the M1P unit, set from the operating point
XM4P yp csa_out s4p vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion, 1/gm well below Rs
XRSAP s4p rmp vss sky130_fd_pr__res_high_po w=0.35 l=199.742 $ part of Rs kept during boost, tau_f near 2.6 us
XRSBP rmp rbp vss sky130_fd_pr__res_high_po w=0.35 l=1805.413 $ same Rs as the pull half
XSBP rmp bst_p rbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost shorts 90% of Rs
XENP rbp cd_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens Rs in pull mode
XCFFP yp xp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, feed-forward as on the pull half; at 0.5 pF its divider into yp left the push follower loop 50 deg
XM1P p1 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same area as M1
* Cascode M1P and the M2P units from the one gate vpc, as on the pull half, above V* and vref.
XMC1P in vpc p1 p1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, because its source node is a pole of the boosted push loop at 0.1 nA
XMC2P cr vpc p2 p2 sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ ten XMC1P fingers, so p2 sits at p1
* M2P units, each an instance of the M1P unit
XM2PA p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PB p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PC p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PD p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PE p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PF p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PG p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PH p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PI p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XM2PJ p2 xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1P unit
XCLXP xp cd_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XCLYP yp cd_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* gate precharge while hold is closed
* Park both halves off while hold is closed, so that the followers start from the side they drive hard.
* A follower bias alone would need tens of microseconds to bring the 2 pF gate nodes down from a sleep level.
XPX x hd_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XPY y hd_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, takes the M4 current
XPXP xp hd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XPYP yp hd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, takes the M4P current

* Join each lone cascode source to its copy's while its half is parked or off, so that d1 and p1
* leave sleep at the copies' level and the inactive half's cascodes bleed into in and cr 1:10.
* Alone, p1 left sleep 0.8 V from its awake level and charged at the 1 nA of M1P (R14).
XJN1 d1 hd_p n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, on while hold parks the pull half
XJN2 d1 cd_p n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, on in push mode
XJP1 p1 hd_b p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, on while hold parks the push half
XJP2 p1 cd_p p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, on in pull mode

* push-mode floor sink I0
* Build both sinks from one single-device unit on the shared gate, so that cr carries ten times the in
* current from the first moment of a wake-up. A stack left its inner nodes charged after sleep.
* Keep the unit off w=0.42 l=20: that bin returns NaN at ss with a small VDS and stops every operating point.
XI0IN in i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, 0.52 to 0.78 nA on in over the corners
* I0 units on cr, each an instance of the in unit
XI0CA cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CB cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CC cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CD cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CE cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CF cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CG cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CH cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CI cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit
XI0CJ cr i0_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ I0 unit

* pole-zero capacitor C2, ten Cf units
XC2A cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2B cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2C cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2D cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2E cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2F cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2G cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2H cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2I cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit
XC2J cr csa_out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cf unit

.ends fcs
