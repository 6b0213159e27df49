Fine delay taps and the largest step between candidate charge times
.include ../cells/delay_line.spice
.param vdd=1.2
.param fine1=0 fine0=0

vsupply vdd 0 {vdd}
rsupply vdd vdda 1

* INPUTS THROUGH KIT BUFFERS
vstop stop_s 0 pwl(0 0 100n 0 100.2n {vdd})
vrun run_s 0 pwl(0 0 50n 0 50.2n {vdd})
vf1 fine1_s 0 {fine1*vdd}
vf0 fine0_s 0 {fine0*vdd}
xbs stop stop_s vdda 0 sg13g2_buf_1
xbr run run_s vdda 0 sg13g2_buf_1
xb1 fs1 fine1_s vdda 0 sg13g2_buf_1
xb0 fs0 fine0_s vdda 0 sg13g2_buf_1

xdut stop run fs1 fs0 chg vdda 0 delay_line

* GATE-DRIVER LOAD
xload chg_g chg vdda 0 sg13g2_buf_4

.control
set num_threads=1
let taps = vector(4)
let index = 0
while index < 4
  let bit1 = floor(index / 2)
  let bit0 = index - 2 * bit1
  alterparam fine1 = $&bit1
  alterparam fine0 = $&bit0
  reset
  tran 50p 140n
  let half = v(vdda)[0] / 2
  meas tran delay trig v(stop) val=$&half rise=1 targ v(chg) val=$&half fall=1
  let taps[index] = delay
  let index = index + 1
end
let step1 = taps[1] - taps[0]
let step2 = taps[2] - taps[1]
let step3 = taps[3] - taps[2]
let step4 = 20n - (taps[3] - taps[0])
let worst = max(max(step1, step2), max(step3, step4))
echo "figures from the schematic netlist of delay_line (transistors)"
let tap_step1_ns = step1 * 1e9
print tap_step1_ns
let tap_step2_ns = step2 * 1e9
print tap_step2_ns
let tap_step3_ns = step3 * 1e9
print tap_step3_ns
let coarse_gap_ns = step4 * 1e9
print coarse_gap_ns
let fine_step_max_ns = worst * 1e9
print fine_step_max_ns
.endc
.end
