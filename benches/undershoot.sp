undershoot: after a 20000 e pulse at both leakage signs, codes trimmed
.include benches/harness.spice
.include benches/awake.spice
.param tau=3 iadj=8 ileak=1n comdir=0 charge=20000

* Awake channel
Vdd vdd 0 {vdd}
Xlogic 0 0 0 en hold fast boost ready wakeup_logic
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart=2u

.control
save out xbench.xchannel.csa_out
echo "inject_s = 2.005e-6"
.include benches/trim.inc

* Take each sign's pulse at its trimmed code
alterparam charge=20000
foreach sign 1 -1
  if $sign > 0
    alterparam ileak=1n
    alterparam comdir=0
    alterparam iadj=$iadj_pos
  else
    alterparam ileak=-1n
    alterparam comdir=1
    alterparam iadj=$iadj_neg
  end
  reset
  tran 10n 22u
  meas tran first find v(xbench.xchannel.csa_out) at=5u
  meas tran second find v(xbench.xchannel.csa_out) at=11u
  meas tran third find v(xbench.xchannel.csa_out) at=17u
  let ratio = (first - second) / (second - third)
  let tau_f = 0
  if ratio > 1
    let tau_f = 6e-6 / ln(ratio)
  end
  let draw = @m.xbench.xchannel.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]
  echo "mismatch draw: $&draw"
  if $sign > 0
    wrdata undershoot_pos.dat v(out)
    echo "trimmed: sign 1 code $iadj_pos tau_f $&tau_f s"
  else
    wrdata undershoot_neg.dat v(out)
    echo "trimmed: sign -1 code $iadj_neg tau_f $&tau_f s"
  end
end
.endc
.end
