* Sequencer in Icarus, bridged to the analog blocks
* Both adc_bridge thresholds sit at vdd/2, because a band between them gives Icarus an unknown
* state and every clock edge then counts twice.

.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$SEQUENCER"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n)

.subckt wakeup_logic clk_a rst_a pd_a en hold fast boost ready
Ain [clk_a rst_a pd_a] [clk rst_n pd] seq_in
Alogic [clk rst_n pd] [en_d hold_d fast_d boost_d ready_d] seq_logic
Aout [en_d hold_d fast_d boost_d ready_d] [en hold fast boost ready] seq_out
.ends wakeup_logic
