train: 10 kHz train of 20000 e at +10 pA on the push half, codes trimmed
.include benches/harness.spice
.include benches/awake.spice
.param tau=3 iadj=8 ileak=1n comdir=0 charge=20000 ctrain=1e-18
.param q={20000*1.602176634e-19/100f}
.csparam pulses=50
.csparam first_pulse=20e-6
.csparam period=100e-6

* Awake channel
Vdd vdd 0 {vdd}
Xlogic 0 0 0 en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart=2u

* Pulse train, one falling step of 20000 e every 100 us from 20 us
* The source is connected upside down, so its rising staircase drives `stairs` down.
Vtrain 0 stairs pwl(0 0 20u {0*q} 20.01u {1*q} 120u {1*q} 120.01u {2*q} 220u {2*q}
+ 220.01u {3*q} 320u {3*q} 320.01u {4*q} 420u {4*q} 420.01u {5*q} 520u {5*q}
+ 520.01u {6*q} 620u {6*q} 620.01u {7*q} 720u {7*q} 720.01u {8*q} 820u {8*q}
+ 820.01u {9*q} 920u {9*q} 920.01u {10*q} 1020u {10*q} 1020.01u {11*q} 1120u {11*q}
+ 1120.01u {12*q} 1220u {12*q} 1220.01u {13*q} 1320u {13*q} 1320.01u {14*q} 1420u {14*q}
+ 1420.01u {15*q} 1520u {15*q} 1520.01u {16*q} 1620u {16*q} 1620.01u {17*q} 1720u {17*q}
+ 1720.01u {18*q} 1820u {18*q} 1820.01u {19*q} 1920u {19*q} 1920.01u {20*q} 2020u {20*q}
+ 2020.01u {21*q} 2120u {21*q} 2120.01u {22*q} 2220u {22*q} 2220.01u {23*q} 2320u {23*q}
+ 2320.01u {24*q} 2420u {24*q} 2420.01u {25*q} 2520u {25*q} 2520.01u {26*q} 2620u {26*q}
+ 2620.01u {27*q} 2720u {27*q} 2720.01u {28*q} 2820u {28*q} 2820.01u {29*q} 2920u {29*q}
+ 2920.01u {30*q} 3020u {30*q} 3020.01u {31*q} 3120u {31*q} 3120.01u {32*q} 3220u {32*q}
+ 3220.01u {33*q} 3320u {33*q} 3320.01u {34*q} 3420u {34*q} 3420.01u {35*q} 3520u {35*q}
+ 3520.01u {36*q} 3620u {36*q} 3620.01u {37*q} 3720u {37*q} 3720.01u {38*q} 3820u {38*q}
+ 3820.01u {39*q} 3920u {39*q} 3920.01u {40*q} 4020u {40*q} 4020.01u {41*q} 4120u {41*q}
+ 4120.01u {42*q} 4220u {42*q} 4220.01u {43*q} 4320u {43*q} 4320.01u {44*q} 4420u {44*q}
+ 4420.01u {45*q} 4520u {45*q} 4520.01u {46*q} 4620u {46*q} 4620.01u {47*q} 4720u {47*q}
+ 4720.01u {48*q} 4820u {48*q} 4820.01u {49*q} 4920u {49*q} 4920.01u {50*q})
* The train capacitor is near zero during the trim, so the trim sees only its own injector.
Rtrain stairs stairs_r 50
Ctrain stairs_r in {ctrain}

.control
.include benches/trim.inc

* Move to +10 pA on the push half at its trimmed code
alterparam charge=0
alterparam ctrain=100f
alterparam ileak=10p
alterparam comdir=1
alterparam iadj=$iadj_neg
echo "train: push code $iadj_neg at +10 pA, $&pulses pulses"

* Run the train
* Save the headroom of the CSA output leg, because a CSA output that leaves its range shows there first.
save out xbench.xchannel.csa_out
save @m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vds] @m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vdsat]
let stop = first_pulse + pulses * period
reset
tran 100n $&stop

* Take the levels before every pulse
let csa_level = v(xbench.xchannel.csa_out)
let baseline = v(out)
let k = 0
let drift_max = 0
while k <= pulses
  let at = first_pulse + k * period - 1e-6
  meas tran csa_before find v(xbench.xchannel.csa_out) at=$&at
  meas tran out_before find v(out) at=$&at
  if k = 0
    let csa_first = csa_before
    let base_first = out_before
  end
  let drift = out_before - base_first
  if abs(drift) > abs(drift_max)
    let drift_max = drift
  end
  let drift_mv = 1e3 * drift
  if k < pulses
    let from = at + 1e-6
    let to = from + 20e-6
    meas tran csa_peak max v(xbench.xchannel.csa_out) from=$&from to=$&to
    meas tran out_peak max v(out) from=$&from to=$&to
    let csa_height_mv = 1e3 * (csa_peak - csa_before)
    let out_height_mv = 1e3 * (out_peak - out_before)
    echo "before pulse $&k at $&at s: csa_out $&csa_before V, out $&out_before V, drift $&drift_mv mV, heights $&csa_height_mv and $&out_height_mv mV"
  else
    echo "after the last pulse at $&at s: csa_out $&csa_before V, out $&out_before V, drift $&drift_mv mV"
  end
  let k = k + 1
end

* Check the output leg stayed saturated
let margin_cascode = abs(@m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sink = abs(@m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vdsat])
let margin_source = abs(@m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let xmc2_margin_min = vecmin(margin_cascode)
let xmn2c_margin_min = vecmin(margin_sink)
let xms2_margin_min = vecmin(margin_source)
let csa_min = vecmin(csa_level)
let csa_max = vecmax(csa_level)
let in_range = 0
if xmc2_margin_min > 0
  if xmn2c_margin_min > 0
    if xms2_margin_min > 0
      let in_range = 1
    end
  end
end
let base_last = out_before
let csa_last = csa_before
let drift_max_mv = 1e3 * drift_max
let drift_last_mv = 1e3 * (base_last - base_first)

echo "pulses = $&pulses"
echo "csa_first_v = $&csa_first"
echo "csa_last_v = $&csa_last"
echo "csa_min_v = $&csa_min"
echo "csa_max_v = $&csa_max"
echo "baseline_first_v = $&base_first"
echo "baseline_last_v = $&base_last"
echo "baseline_drift_last_mv = $&drift_last_mv"
echo "baseline_drift_max_mv = $&drift_max_mv"
echo "xmc2_margin_min_v = $&xmc2_margin_min"
echo "xmn2c_margin_min_v = $&xmn2c_margin_min"
echo "xms2_margin_min_v = $&xms2_margin_min"
echo "csa_in_range = $&in_range"
.endc
.end
