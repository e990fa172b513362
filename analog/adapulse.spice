* adapulse channel
* The blocks come from the configuration's cells, and the bench harness loads those it does not list.


.subckt adapulse vdd vss in out iref comdir iadj0 iadj1 iadj2 iadj3 tau0 tau1 tau2 en hold fast boost test_en test_out
Xcore vdd vss in csa_out cr hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b test_en test_out core
Xcorebias vdd vss hold fast boost comdir iadj0 iadj1 iadj2 iadj3 ib_core iu_core csa_out cr hold_p hold_b hold_d hold_e fast_b fast_p nb1f vc1f vc2f nbcf nb2f x y xp yp vnc vpc i0_core cd_p bst_p bst_b hd_p hd_b corebias
Xshaper vdd vss cr sh_out tau0 tau1 tau2 ib_shp hold boost shaper
Xbuffer vdd vss sh_out out ib_buf buffer
Xbias vdd vss iref en ib_core ib_shp ib_buf iu_core i0_core bias
Cw_cr cr vss 50f $ estimated wire load, core to shaper
Cw_sh_out sh_out vss 50f $ estimated wire load, shaper to buffer
.ends adapulse
