* Production trim of the tau and Iadj codes
* Included inside the .control block of a deck whose .param lines hold tau, iadj, ileak, comdir and
* charge, with the harness injector driven by charge and starting at 2 us. Leaves the codes in the
* shell variables tau_code, iadj_pos and iadj_neg, and the deck at tau_code, +1 nA and comdir low.
* The tau code is trimmed at 27 C, as a production test would, and held at the deck's own
* temperature. Iadj is trimmed at the operating temperature for each leakage sign, because it
* follows the detector's leakage.
* Search state lives in the const plot, because each tran makes a new current plot.
set corner_temp = $temp
setplot const
alterparam ileak=1n
alterparam comdir=0
alterparam iadj=8
alterparam charge=10000

* Bisect the tau code for a 1.5 us peak at 27 C
let low = 0
let high = 7
let low_peak = 0
let high_peak = 0
let step = 0
while step < 5
  setplot const
  if high - low > 1
    let code = floor((low + high) / 2)
  else
    if low_peak = 0
      let code = low
    else
      let code = high
    end
  end
  alterparam tau=$&code
  reset
  option temp=27
  tran 10n 8u
  meas tran peak_at max_at v(out) from=2.2u to=8u
  let peaking = peak_at - 2.005e-6
  set run = $curplot
  setplot const
  let peaking = {$run}.peaking
  echo "tau trim step: code $&code peaks $&peaking s after the charge"
  if code = low
    let low_peak = peaking
  end
  if code = high
    let high_peak = peaking
  end
  if high - low > 1
    if peaking < 1.5e-6
      let low = code
      let low_peak = peaking
    else
      let high = code
      let high_peak = peaking
    end
  end
  let step = step + 1
  if high - low <= 1
    if low_peak > 0
      if high_peak > 0
        let step = 5
      end
    end
  end
end
let code = high
if abs(low_peak - 1.5e-6) < abs(high_peak - 1.5e-6)
  let code = low
end
set tau_code = "$&code"
echo "tau_code = $tau_code"
alterparam tau=$tau_code
option temp=$corner_temp

* Search each sign for the fastest reset whose tau_f still reaches 20 us
* tau_f rises with the code at some corners and falls at others, so both end codes are run first
* and the search bisects between the end that reaches 20 us and the end that does not.
* tau_f comes from three equally spaced samples of the csa_out decay after 20000 e, which need no
* final value. A decay that is not a falling exponential reads as a tau_f of 0.
alterparam charge=20000
foreach sign 1 -1
  setplot const
  if $sign > 0
    alterparam ileak=1n
    alterparam comdir=0
  else
    alterparam ileak=-1n
    alterparam comdir=1
  end
  let step = 0
  let good = -1
  let bad = -1
  let first_tau = 0
  let searching = 1
  while searching > 0
    setplot const
    let code = floor((good + bad) / 2)
    if step = 0
      let code = 0
    end
    if step = 1
      let code = 15
    end
    alterparam iadj=$&code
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
    set run = $curplot
    setplot const
    let tau_f = {$run}.tau_f
    echo "iadj trim step: sign $sign code $&code tau_f $&tau_f s"
    if step = 0
      let first_tau = tau_f
    end
    if step = 1
      let searching = 0
      if first_tau >= 20e-6
        let good = 0
        let bad = 15
        if tau_f >= 20e-6
          let searching = 0
          if tau_f < first_tau
            let good = 15
          end
          let bad = good
        else
          let searching = 1
        end
      else
        if tau_f >= 20e-6
          let good = 15
          let bad = 0
          let searching = 1
        else
          echo "trim error: no Iadj code reaches a tau_f of 20 us at sign $sign"
          let good = 0
          let bad = 0
          if tau_f > first_tau
            let good = 15
            let bad = 15
          end
        end
      end
    end
    if step > 1
      if tau_f >= 20e-6
        let good = code
      else
        let bad = code
      end
    end
    if step >= 1
      if abs(good - bad) <= 1
        let searching = 0
      end
    end
    let step = step + 1
  end
  if $sign > 0
    set iadj_pos = "$&good"
  else
    set iadj_neg = "$&good"
  end
end
echo "iadj_code_pos = $iadj_pos"
echo "iadj_code_neg = $iadj_neg"
alterparam ileak=1n
alterparam comdir=0
alterparam iadj=$iadj_pos
