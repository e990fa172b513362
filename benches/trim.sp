trim: production trim of the tau and Iadj codes
.include benches/harness.spice
.include benches/awake.spice
.param tau=3 iadj=8 charge=10000 ileak=1n comdir=0

* Awake channel
Vdd vdd 0 {vdd}
Xlogic 0 0 0 en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart=2u

.control
save out xbench.test_out
.include benches/trim.inc
.endc
.end
