* adapulse core cell
.include analog/csa.spice
.include analog/fcs.spice

.subckt core vdd vss in csa_out cr hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b test_en test_out
XCSA vdd vss in csa_out hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f test_en test_out csa
XFCS vdd vss in csa_out cr x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b fcs
.ends core
