Fine delay taps after a cold start of the delay-line bias
.include ../cells/delay_line.spice
.param trim=0 fine1=0 fine0=0 wake=0
.param bit3={floor(trim/8)} bit2={floor(trim/4)-2*floor(trim/8)}
.param bit1={floor(trim/2)-2*floor(trim/4)} bit0={trim-2*floor(trim/2)}

* SUPPLY
vsupply vdd 0 {vdd}
rsupply vdd vdda 1
vsense vdda vline 0     $ current of the line alone

* INPUTS THROUGH KIT BUFFERS
* The operating point is the powered-down line, and delay_en rises at 20 ns. The search runs the
* trials of the taps bench. On a wake, run rises the logic's wait after delay_en and stop one clock
* later, and a second pulse at 2.62 us gives the settled taps.
.param wait=420n
ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
vstops stop_s stop_w pwl(0 0 300n 0 300.2n {(1-wake)*vdd} 400n {(1-wake)*vdd} 400.2n 0 720n 0 720.2n {(1-wake)*vdd})
vstopw stop_w 0 pwl(0 0 {wait+40n} 0 {wait+40.2n} {wake*vdd} {wait+120n} {wake*vdd} {wait+120.2n} 0 2620n 0 2620.2n {wake*vdd})
vclks clk_s clk_w pwl(0 0 320n 0 320.2n {(1-wake)*vdd} 400n {(1-wake)*vdd} 400.2n 0 740n 0 740.2n {(1-wake)*vdd})
vclkw clk_w 0 pwl(0 0 {wait+60n} 0 {wait+60.2n} {wake*vdd} {wait+120n} {wake*vdd} {wait+120.2n} 0)
vrun run_s 0 pwl(0 0 {wait+20n} 0 {wait+20.2n} {wake*vdd} {wait+120n} {wake*vdd} {wait+120.2n} 0 2600n 0 2600.2n {wake*vdd})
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

.csparam wait={wait}

.control
set num_threads=1

* Vectors made before the first analysis stay visible after every later one.
let broken = 0
let kept = 0
let bit = 8
let trial = 0
let half = 0
let error_max = 0
let settle_max = 0
let index = 0
let sel1 = 0
let sel0 = 0

* TRIM SEARCH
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

* WAKE AT THE FOUND TRIM
alterparam trim = $&kept
alterparam wake = 1
while index < 4
  let sel1 = floor(index / 2)
  let sel0 = index - 2 * sel1
  alterparam fine1 = $&sel1
  alterparam fine0 = $&sel0
  reset
  tran 0.2n 2680n
  let half = v(vdda)[0] / 2
  let tap_wake = -1
  let tap_settled = -1
  meas tran tap_wake trig v(stop) val=$&half rise=1 targ v(chg) val=$&half fall=1
  meas tran tap_settled trig v(stop) val=$&half rise=2 targ v(chg) val=$&half fall=2
  if tap_wake <= 0 or tap_settled <= 0
    echo "error: tap $&index was not measured"
    let broken = 1
  end
  let error_max = max(error_max, abs(tap_wake - tap_settled))

  * Settling of the supply current from delay_en, outside the two pulses.
  let final = -1
  meas tran final avg i(vsense) from=2400n to=2590n
  if final <= 0
    echo "error: the settled bias current was not measured"
    let broken = 1
  end
  let quiet = (time lt ($&wait + 15n)) + (time gt ($&wait + 300n)) * (time lt 2590n)
  let away = abs(i(vsense) - final) gt (0.01 * final)
  let settle_max = max(settle_max, vecmax(time * quiet * away) - 20n)
  let index = index + 1
end

if broken > 0
  let error_max = 99n
  let settle_max = 99u
end

echo "figures from the schematic netlist of delay_line (transistors)"
let trim_code = kept
print trim_code
let wake_tap_error_ns = error_max * 1e9
print wake_tap_error_ns
let wake_settle_ns = settle_max * 1e9
print wake_settle_ns
.endc
.end
