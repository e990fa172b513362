sequencer co-simulation: one short wake-up of the sequencer alone
.param vdd=1.8
.csparam half={vdd/2}
.include benches/sequencer.spice

* Clock, reset and a wake request at 0.5 us
Vclk clk_a 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 2n 0 200n 0 202n {vdd})
Vpd pd_a 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)

Xlogic clk_a rst_a pd_a en hold fast boost ready wakeup_logic
Ren en 0 1meg
Rhold hold 0 1meg
Rfast fast 0 1meg
Rboost boost 0 1meg
Rready ready 0 1meg

.control
tran 5n 4u
meas tran en_rise_s when v(en)=$&half rise=1
meas tran fast_fall_s when v(fast)=$&half fall=1
meas tran hold_fall_s when v(hold)=$&half fall=1
meas tran boost_rise_s when v(boost)=$&half rise=1
meas tran boost_fall_s when v(boost)=$&half fall=1
meas tran ready_rise_s when v(ready)=$&half rise=1
echo "en_rise_s = $&en_rise_s"
echo "fast_fall_s = $&fast_fall_s"
echo "hold_fall_s = $&hold_fall_s"
echo "boost_rise_s = $&boost_rise_s"
echo "boost_fall_s = $&boost_fall_s"
echo "ready_rise_s = $&ready_rise_s"
.endc
.end
