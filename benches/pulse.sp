pulse: peaking time after the tau trim
.include benches/harness.spice
.include benches/awake.spice
.param tau=3 iadj=8 charge=10000 ileak=1n comdir=0

* Awake channel
Vdd vdd 0 {vdd}
Xlogic 0 0 0 en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart=2u

.control
save out xbench.xchannel.csa_out
echo "inject_s = 2.005e-6"
.include benches/trim.inc

* Take both leakage signs at the trimmed codes and the deck's temperature
alterparam charge=10000
reset
tran 10n 8u
wrdata pulse_pos.dat v(out)
alterparam ileak=-1n
alterparam comdir=1
alterparam iadj=$iadj_neg
reset
tran 10n 8u
wrdata pulse_neg.dat v(out)
.endc
.end
