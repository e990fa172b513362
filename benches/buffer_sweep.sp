buffer_sweep: buffer output against a swept DC input, with its bias block
.include benches/detector.spice
.csparam fit_low=0.75
.csparam fit_high=1.35

* Supply, reference and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xreference vdd iref benchref
Xbias vdd 0 iref en ib_core ib_shp ib_buf iu_core i0_core bias

* Park the other blocks' bias lines on their own rails
Vcore ib_core vdd 0
Vshaper ib_shp vdd 0
Viu iu_core 0 0
Vi0 i0_core 0 0

* Input through the shaper's output resistance, and the sampling load
Vin drive 0 1
Rsource drive sh_out 1k
Cw_sh_out sh_out 0 50f
Xbuffer vdd 0 sh_out out ib_buf buffer
Cload out 0 5p

.control
save v(sh_out) v(out)
dc Vin 0.6 1.4 0.01
let input = v(sh_out)
let output = v(out)

* Fit a line over the buffer's stated range
let first = 0
let last = length(input) - 1
let index = 0
while index <= last
  if input[index] < fit_low - 1e-3
    let first = index + 1
  end
  if input[index] <= fit_high + 1e-3
    let last_fit = index
  end
  let index = index + 1
end
let x = input[first, last_fit]
let y = output[first, last_fit]
let x_mean = mean(x)
let y_mean = mean(y)
let gain = mean((x - x_mean) * (y - y_mean)) / mean((x - x_mean) * (x - x_mean))
let intercept = y_mean - gain * x_mean
let deviation = output - (intercept + gain * input)
let gain_error_pct = 100 * (gain - 1)
let fit_worst_mv = 1e3 * vecmax(abs(deviation[first, last_fit]))
let offset_mv = 1e3 * (intercept + gain * 0.95 - 0.95)

* Print the output at every input
let index = 0
while index <= last
  let at = input[index]
  let level = output[index]
  let off_mv = 1e3 * deviation[index]
  echo "input $&at V: out $&level V, $&off_mv mV off the line"
  let index = index + 1
end

* Grow the range that follows within 1 mV outward from the middle of the fit
let middle = floor((first + last_fit) / 2)
let low = middle
while low > 0
  if abs(deviation[low - 1]) > 1e-3
    break
  end
  let low = low - 1
end
let high = middle
while high < last
  if abs(deviation[high + 1]) > 1e-3
    break
  end
  let high = high + 1
end
let follow_low_v = input[low]
let follow_high_v = input[high]

echo "fit_low_v = $&fit_low"
echo "fit_high_v = $&fit_high"
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_at_0p95_mv = $&offset_mv"
echo "fit_worst_mv = $&fit_worst_mv"
echo "follow_low_v = $&follow_low_v"
echo "follow_high_v = $&follow_high_v"
.endc
.end
