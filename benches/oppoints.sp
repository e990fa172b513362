oppoints: CSA output level, headroom and FCS drains in every FCS state, codes trimmed
.include benches/harness.spice
.param ileak=10p comdir=0 holding=0 boosting=0 tau=3 iadj=8 charge=0
.option itl1=1000

* Awake channel with static controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 {holding*vdd}
Vfast fast 0 0
Vboost boost 0 {boosting*vdd}
Xbench vdd en hold fast boost in out harness ileak={ileak} comdir={comdir} iadj={iadj} tau={tau} step={charge*1.602176634e-19/100f} tstart=2u

.control
.include benches/trim.inc
alterparam charge=0

* Print the CSA output and baseline at each small leakage and comdir setting
foreach leak 10p 50p
  foreach direction 0 1
    alterparam ileak=$leak
    alterparam comdir=$direction
    if $direction = 0
      alterparam iadj=$iadj_pos
    else
      alterparam iadj=$iadj_neg
    end
    reset
    op
    let level = v(xbench.xchannel.csa_out)
    let star = v(in)
    let base = v(out)
    echo "leakage +$leak comdir $direction: V* $&star V, csa_out $&level V, out $&base V"
  end
end

* Print V* with hold closed and the CSA output with hold open at -1 nA
alterparam ileak=-1n
alterparam comdir=1
alterparam iadj=$iadj_neg
alterparam holding=1
reset
op
let star = v(in)
echo "leakage -1n comdir 1, hold closed: V* $&star V"
alterparam holding=0
reset
op
let level = v(xbench.xchannel.csa_out)
echo "leakage -1n comdir 1, hold open: csa_out $&level V"

* Print the headroom of the stacked CSA devices, the FCS mirrors and the Iadj sources in every FCS state
* Each half's own mirror and Iadj sources carry current only in its own comdir setting, and the
* boosted current sources (the Iadj copies on the pull half, the I0 source on the push half) only
* with boost on, so each state lists the devices that conduct in it.
set csa = ( m.xbench.xchannel.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8 m.xbench.xchannel.xcore.xcsa.xmc1.msky130_fd_pr__pfet_01v8 m.xbench.xchannel.xcore.xcsa.xms1.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcore.xcsa.xms1f.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8 m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcorebias.xcsab.xmv1.msky130_fd_pr__pfet_01v8 m.xbench.xchannel.xcorebias.xcsab.xmn4.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcorebias.xcsab.xmv2.msky130_fd_pr__pfet_01v8 m.xbench.xchannel.xcorebias.xcsab.xmn5.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcorebias.xcsab.xmrc.msky130_fd_pr__nfet_01v8 )
set pull = ( m.xbench.xchannel.xcore.xfcs.xm3.msky130_fd_pr__nfet_01v8 m.xbench.xchannel.xcorebias.xfcsb.xmna1.msky130_fd_pr__nfet_01v8 )
set pull_boost = ( m.xbench.xchannel.xcorebias.xfcsb.xmna9.msky130_fd_pr__nfet_01v8 )
set push = ( m.xbench.xchannel.xcore.xfcs.xm3p.msky130_fd_pr__pfet_01v8 m.xbench.xchannel.xcorebias.xfcsb.xmpa1.msky130_fd_pr__pfet_01v8 )
set push_boost = ( m.xbench.xchannel.xcorebias.xfcsb.xmi0b.msky130_fd_pr__pfet_01v8 )
foreach boosting 0 1
  foreach direction 0 1
    foreach leak 100p 1n
      alterparam boosting=$boosting
      alterparam comdir=$direction
      if $direction = 0
        alterparam ileak=$leak
        alterparam iadj=$iadj_pos
        set devices = ( $csa $pull )
        if $boosting = 1
          set devices = ( $devices $pull_boost )
        end
        set case = "+$leak comdir 0 boost $boosting"
      else
        alterparam ileak=-$leak
        alterparam iadj=$iadj_neg
        set devices = ( $csa $push )
        if $boosting = 1
          set devices = ( $devices $push_boost )
        end
        set case = "-$leak comdir 1 boost $boosting"
      end
      reset
      op
      let level = v(xbench.xchannel.csa_out)
      let star = v(in)
      let ref = v(xbench.xchannel.xshaper.vref)
      echo "state $case: V* $&star V, vref $&ref V, csa_out $&level V"

      * Print the M1 and M2 drains of both halves
      let pull_m1 = v($FCS/d1)
      let pull_m2 = v($FCS/n2)
      let push_m1 = v($FCS/p1)
      let push_m2 = v($FCS/p2)
      echo "drains $case: d1 $&pull_m1 V, n2 $&pull_m2 V, p1 $&push_m1 V, p2 $&push_m2 V"

      foreach device $devices
        let margin = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
        let current = abs(@{$device}[id])
        echo "headroom $case: $device $&margin V at $&current A"
      end
    end
  end
end
.endc
.end
