wakeup: power-down release to a settled baseline, from a long sleep
.include benches/harness.spice
.include benches/sequencer.spice
.param ileak=1n comdir=0 tau=3 iadj=8
.csparam half={vdd/2}

* Supply, clock, reset and power-down request
* The transient starts with `in` where leakage holds it during a long sleep (from a sleeping
* operating-point pass), and the shot-noise capacitor starts at the awake level of `in`.
Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 2n 0 200n 0 202n {vdd})
Vpd pd_a 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* Channel
* The trace runs 45 us past release, beyond the 40 us limit, so a baseline that never settles
* reads above it.
Xlogic clk_a rst_a pd_a en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau}
.ic v(xbench.xdetector.shot)={vawake} v(in)={vsleep}

.control
save in out ready hold xbench.xdetector.shot
save $FCS/d1 $FCS/n2 $FCS/p1 $FCS/p2
* device probes
save @m.xbench.xchannel.xcore.xfcs.xi0in.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0ca.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0cb.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0cc.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0cd.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0ce.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0cf.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0cg.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0ch.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0ci.msky130_fd_pr__nfet_01v8[id] @m.xbench.xchannel.xcore.xfcs.xi0cj.msky130_fd_pr__nfet_01v8[id]
* end of device probes
tran 5n 47u
echo "release_s = 2.01e-6"
meas tran ready_s when v(ready)=$&half rise=1
let draw = @m.xbench.xchannel.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]
echo "mismatch draw: $&draw"
meas tran hold_open_s when v(hold)=$&half fall=1
echo "ready_s = $&ready_s"
echo "hold_open_s = $&hold_open_s"

* device probes
* Print the I0 floor at ready and at the end of the trace, on in and summed over the cr units
let i0_in = @m.xbench.xchannel.xcore.xfcs.xi0in.msky130_fd_pr__nfet_01v8[id]
let i0_cr = @m.xbench.xchannel.xcore.xfcs.xi0ca.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0cb.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0cc.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0cd.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0ce.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0cf.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0cg.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0ch.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0ci.msky130_fd_pr__nfet_01v8[id] + @m.xbench.xchannel.xcore.xfcs.xi0cj.msky130_fd_pr__nfet_01v8[id]
meas tran i0_in_ready_a find i0_in at=$&ready_s
meas tran i0_cr_ready_a find i0_cr at=$&ready_s
meas tran i0_in_end_a find i0_in at=46.9u
meas tran i0_cr_end_a find i0_cr at=46.9u
echo "i0_in_ready_a = $&i0_in_ready_a"
echo "i0_cr_ready_a = $&i0_cr_ready_a"
echo "i0_in_end_a = $&i0_in_end_a"
echo "i0_cr_end_a = $&i0_cr_end_a"
* end of device probes

* Print the M1 and M2 drains of both halves once awake, at the end of the trace
meas tran drain_m1_v find v($FCS/d1) at=46.9u
meas tran drain_m2_v find v($FCS/n2) at=46.9u
meas tran drain_m1p_v find v($FCS/p1) at=46.9u
meas tran drain_m2p_v find v($FCS/p2) at=46.9u
echo "drain_m1_v = $&drain_m1_v"
echo "drain_m2_v = $&drain_m2_v"
echo "drain_m1p_v = $&drain_m1p_v"
echo "drain_m2p_v = $&drain_m2p_v"
wrdata wakeup_$TAG.dat v(out) v(in) v(xbench.xdetector.shot)
.endc
.end
