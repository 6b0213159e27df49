Fine delay taps after the trim search against the clock
.include ../cells/delay_line.spice
.param trim=0 fine1=0 fine0=0 runon=0
.param bit3={floor(trim/8)} bit2={floor(trim/4)-2*floor(trim/8)}
.param bit1={floor(trim/2)-2*floor(trim/4)} bit0={trim-2*floor(trim/2)}

* SUPPLY
vsupply vdd 0 {vdd}
rsupply vdd vdda 1
vsense vdda vline 0     $ current of the line alone

* INPUTS THROUGH KIT BUFFERS
* delay_en rises at 20 ns. A first stop and clk pulse ends 16 clocks before the measured one,
* as between the trials of the logic, so every figure includes the line's return to rest.
ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
vstop stop_s 0 pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 720n 0 720.2n {vdd})
vclk clk_s 0 pwl(0 0 320n 0 320.2n {vdd} 400n {vdd} 400.2n 0 740n 0 740.2n {vdd})
vrun run_s 0 pwl(0 0 620n 0 620.2n {runon*vdd})     $ low through the search, as in the logic
vf1 fine1_s 0 {fine1*vdd}
vf0 fine0_s 0 {fine0*vdd}
vt3 trim3_s 0 {bit3*vdd}
vt2 trim2_s 0 {bit2*vdd}
vt1 trim1_s 0 {bit1*vdd}
vt0 trim0_s 0 {bit0*vdd}
xben en en_s vdda 0 sg13g2_buf_1
xbrun run run_s vdda 0 sg13g2_buf_1
xbstop stop stop_s vdda 0 sg13g2_buf_1
xbclk clk clk_s vdda 0 sg13g2_buf_1
xbf1 fs1 fine1_s vdda 0 sg13g2_buf_1
xbf0 fs0 fine0_s vdda 0 sg13g2_buf_1
xbt3 trim3 trim3_s vdda 0 sg13g2_buf_1
xbt2 trim2 trim2_s vdda 0 sg13g2_buf_1
xbt1 trim1 trim1_s vdda 0 sg13g2_buf_1
xbt0 trim0 trim0_s vdda 0 sg13g2_buf_1

xdut stop run fs1 fs0 en trim3 trim2 trim1 trim0 clk late chg vline 0 delay_line

* GATE-DRIVER LOAD
xload chg_g chg vdda 0 sg13g2_buf_4

.control
set num_threads=1

* Vectors made before the first analysis stay visible after every later one.
let broken = 0
let kept = 0
let bit = 8
let trial = 0
let half = 0
let taps = vector(4)
let supply_on = -1
let supply_off = -1
let index = 0
let sel1 = 0
let sel0 = 0
let run_delay = -1

* TRIM SEARCH
* Same successive approximation as the logic: a bit is kept while the line is still late.
while bit >= 1
  let trial = kept + bit
  alterparam trim = $&trial
  reset
  tran 0.2n 760n
  let late_v = -1
  meas tran late_v find v(late) at=758n
  if late_v < 0
    echo "error: late was not measured at trim $&trial"
    let broken = 1
  end
  let half = v(vdda)[0] / 2
  if late_v > half
    let kept = trial
  end
  let bit = floor(bit / 2)
end

* TAPS AT THE FOUND TRIM
alterparam trim = $&kept
alterparam runon = 1
while index < 4
  let sel1 = floor(index / 2)
  let sel0 = index - 2 * sel1
  alterparam fine1 = $&sel1
  alterparam fine0 = $&sel0
  reset
  tran 0.2n 760n
  let half = v(vdda)[0] / 2
  let tap_delay = -1
  meas tran tap_delay trig v(stop) val=$&half rise=2 targ v(chg) val=$&half fall=1
  if tap_delay <= 0
    echo "error: tap $&index was not measured"
    let broken = 1
  end
  let taps[index] = tap_delay
  if index = 0
    let bias = -1
    let off = -1
    meas tran bias avg i(vsense) from=500n to=610n
    meas tran off avg i(vsense) from=5n to=18n
    let supply_on = bias
    let supply_off = off
    let run_edge = -1
    meas tran run_edge trig v(run) val=$&half rise=1 targ v(chg) val=$&half rise=1
    let run_delay = run_edge
    if run_edge <= 0
      echo "error: run to chg was not measured"
    end
  end
  let index = index + 1
end

* STEPS AND ORDER
let step1 = taps[1] - taps[0]
let step2 = taps[2] - taps[1]
let step3 = taps[3] - taps[2]
let gap = 20n + taps[0] - taps[3]
let worst = max(max(step1, step2), max(step3, gap))
if step1 <= 0 or step2 <= 0 or step3 <= 0 or gap <= 0
  echo "error: the candidate charge times are out of order"
  let broken = 1
end
if supply_on <= 0 or supply_off < 0
  echo "error: the supply current was not measured"
  let broken = 1
end
if broken > 0
  let worst = 99n
end

echo "figures from the schematic netlist of delay_line (transistors)"
let trim_code = kept
print trim_code
let tap_step1_ns = step1 * 1e9
print tap_step1_ns
let tap_step2_ns = step2 * 1e9
print tap_step2_ns
let tap_step3_ns = step3 * 1e9
print tap_step3_ns
let coarse_gap_ns = gap * 1e9
print coarse_gap_ns
let fine_step_max_ns = worst * 1e9
print fine_step_max_ns
let bias_ua = supply_on * 1e6
print bias_ua
let off_na = supply_off * 1e9
print off_na

* ABSOLUTE DELAYS
* stop to chg falling at each tap, run to chg rising
let tap0_ns = taps[0] * 1e9
print tap0_ns
let tap1_ns = taps[1] * 1e9
print tap1_ns
let tap2_ns = taps[2] * 1e9
print tap2_ns
let tap3_ns = taps[3] * 1e9
print tap3_ns
let run_delay_ns = run_delay * 1e9
print run_delay_ns
.endc
.end
