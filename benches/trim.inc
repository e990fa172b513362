* Production trim of the tau and Iadj codes
* Included inside the .control block of a deck whose .param lines hold tau, iadj, ileak, comdir and
* charge, with the harness injector driven by charge and starting at 2 us. Leaves the codes in the
* shell variables tau_code, iadj_pos and iadj_neg, and the deck at tau_code, +1 nA and comdir low.
* A search that finds no code goes on at its nearest one and counts in the printed trim_failures.
* The tau code is trimmed at 27 C, as a production test would, and held at the deck's own
* temperature. Iadj is trimmed at the operating temperature for each leakage sign, because it
* follows the detector's leakage. It reads the CSA output through the test pin (test_out) with the
* test input raised, as a tester would, and leaves the test input low.
* Search state lives in the const plot, because each tran makes a new current plot.
set corner_temp = $temp
setplot const
let trim_failures = 0
alterparam testing=0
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

* Bisect each sign for the CSA output level nearest its target: half the supply on the push half,
* 40 mV under it on the pull half
* Iadj moves the level by 25 to 35 mV a code and tau_f by a few percent over the whole range, so
* the code is chosen for the level. Half the supply leaves the CSA its gain for the pulse and the
* pile-up above the level and for the pull-mode floor below it at every corner. The pull level rises
* by 0.33 V from 1 to 0.1 nA at ss_cold, and at half the supply XMC2 then kept -15 mV, so
* the pull half is trimmed 40 mV lower; the pulses rise from the level.
save out vdd xbench.test_out
alterparam testing=1
foreach sign 1 -1
  setplot const
  if $sign > 0
    alterparam ileak=1n
    alterparam comdir=0
  else
    alterparam ileak=-1n
    alterparam comdir=1
  end
  alterparam charge=0
  let low = -1
  let high = 16
  let low_offset = 0
  let high_offset = 0
  while high - low > 1
    setplot const
    let code = floor((low + high) / 2)
    alterparam iadj=$&code
    reset
    tran 10n 0.1u
    meas tran level find v(xbench.test_out) at=50n
    meas tran supply find v(vdd) at=50n
    let target = supply / 2
    if $sign > 0
      let target = supply / 2 - 0.04
    end
    let offset = level - target
    set run = $curplot
    setplot const
    let level = {$run}.level
    let offset = {$run}.offset
    echo "iadj trim step: sign $sign code $&code level $&level V"
    let above = 0
    if offset > 0
      let above = 1
    end
    if above = (1 + $sign) / 2
      let low = code
      let low_offset = offset
    else
      let high = code
      let high_offset = offset
    end
  end
  let code = high
  if low >= 0
    if high > 15
      let code = low
    else
      if abs(low_offset) < abs(high_offset)
        let code = low
      end
    end
  end

* Check tau_f at the level code and step the code down while tau_f is short of 20 us
* tau_f falls slowly as the code rises, so lower codes trade a little level for a slower reset.
  alterparam charge=20000
  let good = -1
  let bad = code + 1
  let nearest = code
  let nearest_tau = -1
  let checking = 1
  while checking > 0
    setplot const
    alterparam iadj=$&code
    reset
    tran 10n 22u
    meas tran base find v(xbench.test_out) at=1.9u
    meas tran first find v(xbench.test_out) at=5u
    meas tran last find v(xbench.test_out) at=21u
    let tau_f = 0
    if (first - base) > (last - base)
      if (last - base) > 0
        let tau_f = 16e-6 / ln((first - base) / (last - base))
      end
    end
    let draw = @m.xbench.xchannel.xbias.xmdiode.msky130_fd_pr__nfet_01v8[delvto]
    echo "mismatch draw: $&draw"
    set run = $curplot
    setplot const
    let tau_f = {$run}.tau_f
    echo "iadj tau check: sign $sign code $&code tau_f $&tau_f s"
    if tau_f > nearest_tau
      let nearest = code
      let nearest_tau = tau_f
    end
    if tau_f >= 20e-6
      let good = code
    else
      let bad = code
    end
    let code = floor((good + bad) / 2)
    if bad - good <= 1
      let checking = 0
    end
  end

* Go on at the code of the longest tau_f when none reaches 20 us, so the bench still gives its figures
  if good < 0
    echo "iadj trim failed: no code up to the level code reaches a tau_f of 20 us at sign $sign, nearest code $&nearest at $&nearest_tau s"
    let good = nearest
    let trim_failures = trim_failures + 1
  end
  if $sign > 0
    set iadj_pos = "$&good"
  else
    set iadj_neg = "$&good"
  end
end
echo "iadj_code_pos = $iadj_pos"
echo "iadj_code_neg = $iadj_neg"
setplot const
echo "trim_failures = $&trim_failures"
alterparam testing=0
alterparam ileak=1n
alterparam comdir=0
alterparam iadj=$iadj_pos
