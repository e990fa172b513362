function: charge gain of the whole channel after wake-up
.include benches/harness.spice
.include benches/sequencer.spice
.param charge=10000 inject=60u tau=3 iadj=8
.csparam charge={charge} inject={inject} half={vdd/2}

* Supply, clock, reset and power-down request
* rst_n starts high and falls at 1 ns, so Icarus sees a reset edge.
Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 2n 0 200n 0 202n {vdd})
Vpd pd_a 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* Channel at +1 nA on the pull half
* The charge enters 35 us after ready, once the baseline lies within 1 mV of its awake level. At
* 15 us after ready the pull half at ss_cold still lay 1.15 mV above it, on a tail of about 30 us.
Xlogic clk_a rst_a pd_a en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak=1n comdir=0 iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart={inject}
.ic v(xbench.xdetector.shot)={vawake}

.control
save in out ready
tran 5n 68u
meas tran ready_s when v(ready)=$&half rise=1
let draw = @m.xbench.xchannel.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]
echo "mismatch draw: $&draw"
echo "ready_s = $&ready_s"
echo "inject_s = $&inject"
echo "charge_e = $&charge"
wrdata function.dat v(out)
.endc
.end
