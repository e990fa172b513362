* Channel bench harness
* The channel with its bench detector, charge injector, reference and 5 pF sampling load.
* Controls en, hold, fast and boost come from the deck: static levels or the sequencer.

.include analog/adapulse.spice
.include benches/detector.spice

* Blocks as schematics
* A configuration that lists a block as a cell drops these copies and simulates its own.
.include analog/core.spice
.include analog/corebias.spice
.include analog/shaper.spice
.include analog/buffer.spice
.include analog/bias.spice

* Trim test input, raised by the production trim alone
.param testing=0

.subckt harness vdd en hold fast boost in out ileak=1n comdir=0 iadj=8 tau=4 cdet=20p step=0 tstart=1u

* Bench detector and charge
Xdetector in 0 detector cdet={cdet} ileak={ileak}
Xinjector in 0 injector step={step} tstart={tstart}
Xreference vdd iref benchref

* Static codes
Vcomdir comdir 0 {comdir*vdd}
Viadj0 iadj0 0 {(iadj - 2*floor(iadj/2))*vdd}
Viadj1 iadj1 0 {(floor(iadj/2) - 2*floor(iadj/4))*vdd}
Viadj2 iadj2 0 {(floor(iadj/4) - 2*floor(iadj/8))*vdd}
Viadj3 iadj3 0 {(floor(iadj/8) - 2*floor(iadj/16))*vdd}
Vtau0 tau0 0 {(tau - 2*floor(tau/2))*vdd}
Vtau1 tau1 0 {(floor(tau/2) - 2*floor(tau/4))*vdd}
Vtau2 tau2 0 {(floor(tau/4) - 2*floor(tau/8))*vdd}
Vtest test_en 0 {testing*vdd}

* Channel and sampling capacitor
Xchannel vdd 0 in out iref comdir iadj0 iadj1 iadj2 iadj3 tau0 tau1 tau2 en hold fast boost test_en test_out adapulse
Cload out 0 5p

* Tester on the test pin: pad and probe
Cpad test_out 0 2p
Cprobe test_out 0 20p
.ends harness
