* adapulse core bias cell
.include analog/csa_bias.spice
.include analog/fcs_bias.spice

.subckt corebias vdd vss hold fast boost comdir iadj0 iadj1 iadj2 iadj3 ib_core iu_core csa_out cr hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b
XCSAB vdd vss hold fast boost ib_core nbias hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f csa_bias
XFCSB vdd vss cr x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b comdir iadj0 iadj1 iadj2 iadj3 boost hold iu_core nbias fcs_bias
.ends corebias
