noise: ENC at 20 pF and its slope against detector capacitance
.include benches/harness.spice
.include benches/awake.spice
.param tau=3 iadj=8 ileak=1n comdir=0 cdet=20p charge=10000
.option itl1=1000

* Awake channel with static controls
* The supply carries the AC stimulus only because .noise needs an input source.
Vdd vdd 0 dc {vdd} ac 1
Xlogic 0 0 0 en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} cdet={cdet} step={charge*1.602176634e-19/100f} tstart=2u

.control
echo "charge_e = 10000"
echo "inject_s = 2e-6"
.include benches/trim.inc
alterparam charge=10000

* Take +1 nA on the pull half at 20 pF, with each device's share
reset
tran 5n 12u
wrdata pulse_pos.dat v(out)
noise v(out) vdd dec 20 100 100meg 1
print all > shares_pos.txt
setplot previous
wrdata noise_pos.dat onoise_spectrum

* Take -1 nA on the push half
alterparam ileak=-1n
alterparam comdir=1
alterparam iadj=$iadj_neg
reset
tran 5n 12u
wrdata pulse_neg.dat v(out)
noise v(out) vdd dec 20 100 100meg
setplot previous
wrdata noise_neg.dat onoise_spectrum

* Take 5 and 30 pF at +1 nA for the slope
alterparam ileak=1n
alterparam comdir=0
alterparam iadj=$iadj_pos
alterparam cdet=5p
reset
tran 5n 12u
wrdata pulse_c5.dat v(out)
noise v(out) vdd dec 20 100 100meg
setplot previous
wrdata noise_c5.dat onoise_spectrum

alterparam cdet=30p
reset
tran 5n 12u
wrdata pulse_c30.dat v(out)
noise v(out) vdd dec 20 100 100meg
setplot previous
wrdata noise_c30.dat onoise_spectrum
.endc
.end
