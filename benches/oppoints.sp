oppoints: CSA output level, headroom and FCS drains in both comdir settings, codes trimmed
.include benches/harness.spice
.param ileak=10p comdir=0 holding=0 tau=3 iadj=8 charge=0
.option itl1=1000

* Awake channel with static controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 {holding*vdd}
Vfast fast 0 0
Vboost boost 0 0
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

* Print the headroom of every stacked CSA device at 1 nA of each sign, comdir set to match
foreach sign 1 -1
  if $sign = 1
    alterparam ileak=1n
    alterparam comdir=0
    alterparam iadj=$iadj_pos
    set case = "+1n comdir 0"
  else
    alterparam ileak=-1n
    alterparam comdir=1
    alterparam iadj=$iadj_neg
    set case = "-1n comdir 1"
  end
  reset
  op
  let level = v(xbench.xchannel.csa_out)
  echo "leakage $case: csa_out $&level V"

  * Print the M1 and M2 drains of both halves against V* and vref
  let star = v(in)
  let ref = v(xbench.xchannel.xshaper.vref)
  let pull_m1 = v($FCS/d1)
  let pull_m2 = v($FCS/n2)
  let push_m1 = v($FCS/p1)
  let push_m2 = v($FCS/p2)
  let pull_split = 1e3 * (pull_m2 - pull_m1)
  let push_split = 1e3 * (push_m2 - push_m1)
  echo "leakage $case: V* $&star V, vref $&ref V"
  echo "leakage $case: d1 $&pull_m1 V, n2 $&pull_m2 V, n2-d1 $&pull_split mV"
  echo "leakage $case: p1 $&push_m1 V, p2 $&push_m2 V, p2-p1 $&push_split mV"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8[vth])
  echo "leakage $case: XMIN VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xmc1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xmc1.msky130_fd_pr__pfet_01v8[vth])
  echo "leakage $case: XMC1 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xms1.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xms1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xms1.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMS1 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xms1f.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xms1f.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xms1f.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xms1f.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMS1F VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xmc2.msky130_fd_pr__pfet_01v8[vth])
  echo "leakage $case: XMC2 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xmn2c.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMN2C VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcore.xcsa.xms2.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMS2 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcorebias.xcsab.xmv1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmv1.msky130_fd_pr__pfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcorebias.xcsab.xmv1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmv1.msky130_fd_pr__pfet_01v8[vth])
  echo "leakage $case: XMV1 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcorebias.xcsab.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcorebias.xcsab.xmn4.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmn4.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMN4 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcorebias.xcsab.xmv2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmv2.msky130_fd_pr__pfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcorebias.xcsab.xmv2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmv2.msky130_fd_pr__pfet_01v8[vth])
  echo "leakage $case: XMV2 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcorebias.xcsab.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmn5.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcorebias.xcsab.xmn5.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmn5.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMN5 VDS-vdsat $&margin V, VGS-Vth $&over V"
  let margin = abs(@m.xbench.xchannel.xcorebias.xcsab.xmrc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmrc.msky130_fd_pr__nfet_01v8[vdsat])
  let over = abs(@m.xbench.xchannel.xcorebias.xcsab.xmrc.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xbench.xchannel.xcorebias.xcsab.xmrc.msky130_fd_pr__nfet_01v8[vth])
  echo "leakage $case: XMRC VDS-vdsat $&margin V, VGS-Vth $&over V"
end
.endc
.end
