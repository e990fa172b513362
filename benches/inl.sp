inl: linearity of the whole channel over 1000 to 20000 e at both leakage signs
.include benches/harness.spice
.include benches/awake.spice
.param tau=3 iadj=8 ileak=1n comdir=0 charge=0 cstairs=1e-18
.param q1={1000*1.602176634e-19/100f} q2={2000*1.602176634e-19/100f} q3={5000*1.602176634e-19/100f}
.param q4={10000*1.602176634e-19/100f} q5={15000*1.602176634e-19/100f} q6={20000*1.602176634e-19/100f}

* Awake channel with static controls
Vdd vdd 0 {vdd}
Xlogic 0 0 0 en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart=2u

* Electron staircase, one falling step every 10 us from 2 us
* The source is connected upside down, so its rising staircase drives `stairs` down.
Vstairs 0 stairs pwl(0 0 2u 0 2.01u {q1} 12u {q1} 12.01u {q1+q2} 22u {q1+q2} 22.01u {q1+q2+q3}
+ 32u {q1+q2+q3} 32.01u {q1+q2+q3+q4} 42u {q1+q2+q3+q4} 42.01u {q1+q2+q3+q4+q5}
+ 52u {q1+q2+q3+q4+q5} 52.01u {q1+q2+q3+q4+q5+q6})
Rstairs stairs stairs_r 50
* The staircase capacitor is near zero during the trim, so its steps stay off the trim pulses.
Cstairs stairs_r in {cstairs}

.control
save out
echo "pulse starts (s): 2e-6 12e-6 22e-6 32e-6 42e-6 52e-6"
echo "pulse charges (e): 1000 2000 5000 10000 15000 20000"
.include benches/trim.inc

* Move the trim's injector out of the way, because the staircase brings the charge here
alterparam charge=0
alterparam cstairs=100f

* Take +1 nA on the pull half
reset
tran 10n 62u
wrdata inl_pos.dat v(out)

* Take -1 nA on the push half
alterparam ileak=-1n
alterparam comdir=1
alterparam iadj=$iadj_neg
reset
tran 10n 62u
wrdata inl_neg.dat v(out)
.endc
.end
