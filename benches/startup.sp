startup: cold start from a supply ramp to a settled baseline
.include benches/harness.spice
.include benches/sequencer.spice
.param supply_start=0 tau=3 iadj=8
.csparam half={vdd/2}

* Supply ramp, clock, power-on reset and a standing wake request
* The trace runs past the 100 us limit, so a baseline that never settles reads above it.
* The awake pass sets supply_start to 1, so its operating point sees the full supply.
* The bridges drive full-supply levels during the ramp, while each block's own input inverter
* runs from the ramping supply.
Vdd vdd 0 pwl(0 {supply_start*vdd} 10u {vdd})
Vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 2n 0 12u 0 12.01u {vdd})
Vpd pd_a 0 0

* Channel at +1 nA on the pull half
Xlogic clk_a rst_a pd_a en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak=1n comdir=0 iadj={iadj} tau={tau}
.ic v(xbench.xdetector.shot)={vawake}

.control
save in out ready hold xbench.xdetector.shot
tran 5n 102u
echo "release_s = 0"
meas tran ready_s when v(ready)=$&half rise=1
let draw = @m.xbench.xchannel.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]
echo "mismatch draw: $&draw"
meas tran hold_open_s when v(hold)=$&half fall=1
echo "ready_s = $&ready_s"
echo "hold_open_s = $&hold_open_s"
wrdata startup.dat v(out) v(in) v(xbench.xdetector.shot)
.endc
.end
