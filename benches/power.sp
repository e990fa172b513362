power: supply current asleep and awake, the bench reference's two legs included
.include benches/harness.spice
.include benches/sequencer.spice
.param tau=3 iadj=8
.csparam half={vdd/2}

* Supply, clock, reset and power-down request
Vdd vdd 0 {vdd}
Vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 2n 0 200n 0 202n {vdd})
Vpd pd_a 0 pwl(0 {vdd} 12u {vdd} 12.01u 0)

* Channel at +1 nA on the pull half
Xlogic clk_a rst_a pd_a en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak=1n comdir=0 iadj={iadj} tau={tau}
.ic v(xbench.xdetector.shot)={vawake}

.control
save vdd#branch ready @i.xbench.xreference.idiode[current]
tran 5n 42u
meas tran ready_s when v(ready)=$&half rise=1
let draw = @m.xbench.xchannel.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]
echo "mismatch draw: $&draw"
echo "ready_s = $&ready_s"
meas tran sleep_a avg vdd#branch from=4u to=12u
meas tran awake_a avg vdd#branch from=32u to=42u
meas tran diode_a avg @i.xbench.xreference.idiode[current] from=4u to=12u
let pd_ua = -1e6 * sleep_a
let active_mw = -1e3 * awake_a * $&half * 2
let diode_leg_ua = 1e6 * diode_a
echo "pd_ua = $&pd_ua"
echo "active_mw = $&active_mw"
echo "ref_diode_leg_ua = $&diode_leg_ua"
.endc
.end
