ref_string wake-up from either rail at the ends of the selectable range

.param vdd=1.2
.param vref=1.0
.include ../cells/ref_string.spice

* SUPPLIES
vdd_drv vdd_drv 0 {vdd}
vref_src vref_src 0 {vref}

* ENABLE
ven en_src 0 pwl(0 0 200n 0 200.2n {vdd})
xbuf_en ref_en en_src vdd_drv 0 sg13g2_buf_1

* BLOCKS
* One string for each tap and starting rail, each behind its own supply and reference resistance.
* Taps 3 and 91 are the ends of the selectable range and tap 52 the nominal threshold. Tap 3 sits
* where the string's own resistance is highest.
.subckt wake_case vth sel6 sel5 sel4 sel3 sel2 sel1 sel0 ref_en vdd_drv vref_src
vdd_case vdd_src 0 {vdd}
rdd vdd_src vdd_case 1
rref vref_src vref_case 100
xsel6 s6 sel6 vdd_drv 0 sg13g2_buf_1
xsel5 s5 sel5 vdd_drv 0 sg13g2_buf_1
xsel4 s4 sel4 vdd_drv 0 sg13g2_buf_1
xsel3 s3 sel3 vdd_drv 0 sg13g2_buf_1
xsel2 s2 sel2 vdd_drv 0 sg13g2_buf_1
xsel1 s1 sel1 vdd_drv 0 sg13g2_buf_1
xsel0 s0 sel0 vdd_drv 0 sg13g2_buf_1
xstring vref_case vth s6 s5 s4 s3 s2 s1 s0 ref_en vdd_case 0 ref_string
xload vth 0 cap_cmim w=7.07u l=7.07u   $ 75 fF, the comparator input
.ends wake_case

* Code k selects tap k; a pin is 0 V or vdd.
xk3_0 vth3_0 0 0 0 0 0 vdd_drv vdd_drv ref_en vdd_drv vref_src wake_case
xk3_1 vth3_1 0 0 0 0 0 vdd_drv vdd_drv ref_en vdd_drv vref_src wake_case
xk52_0 vth52_0 0 vdd_drv vdd_drv 0 vdd_drv 0 0 ref_en vdd_drv vref_src wake_case
xk52_1 vth52_1 0 vdd_drv vdd_drv 0 vdd_drv 0 0 ref_en vdd_drv vref_src wake_case
xk91_0 vth91_0 vdd_drv 0 vdd_drv vdd_drv 0 vdd_drv vdd_drv ref_en vdd_drv vref_src wake_case
xk91_1 vth91_1 vdd_drv 0 vdd_drv vdd_drv 0 vdd_drv vdd_drv ref_en vdd_drv vref_src wake_case
.ic v(vth3_0)=0 v(vth52_0)=0 v(vth91_0)=0 v(vth3_1)=1.0 v(vth52_1)=1.0 v(vth91_1)=1.0

.control
set num_threads=1
save v(ref_en) v(vth3_0) v(vth3_1) v(vth52_0) v(vth52_1) v(vth91_0) v(vth91_1)
tran 0.5n 2.2u 0 2n

* A failed meas keeps its old value, so every result starts at a sentinel.
let bad = -1e30
let en_high = bad
let t_en_rise = bad
meas tran en_high find v(ref_en) at=1u
let en_mid = en_high/2
meas tran t_en_rise when v(ref_en)=$&en_mid rise=1

* Settling ends at the last entry into the 0.3 mV band around the value at 2.1 us.
let slowest = 0
let failed = 0
let final_3_0 = bad
let in_3_0 = bad
meas tran final_3_0 avg v(vth3_0) from=2.1u to=2.19u
let err_3_0 = abs(v(vth3_0) - final_3_0)
meas tran in_3_0 when err_3_0=0.3m fall=last
if t_en_rise > bad & final_3_0 > bad & in_3_0 > bad
  let settle_k3_0_ns = (in_3_0 - t_en_rise)*1e9
  echo "settle_k3_0_ns = $&settle_k3_0_ns"
  if settle_k3_0_ns > slowest
    let slowest = settle_k3_0_ns
  end
else
  echo "settle_k3_0_ns failed"
  let failed = 1
end
let final_3_1 = bad
let in_3_1 = bad
meas tran final_3_1 avg v(vth3_1) from=2.1u to=2.19u
let err_3_1 = abs(v(vth3_1) - final_3_1)
meas tran in_3_1 when err_3_1=0.3m fall=last
if t_en_rise > bad & final_3_1 > bad & in_3_1 > bad
  let settle_k3_1_ns = (in_3_1 - t_en_rise)*1e9
  echo "settle_k3_1_ns = $&settle_k3_1_ns"
  if settle_k3_1_ns > slowest
    let slowest = settle_k3_1_ns
  end
else
  echo "settle_k3_1_ns failed"
  let failed = 1
end
let final_52_0 = bad
let in_52_0 = bad
meas tran final_52_0 avg v(vth52_0) from=2.1u to=2.19u
let err_52_0 = abs(v(vth52_0) - final_52_0)
meas tran in_52_0 when err_52_0=0.3m fall=last
if t_en_rise > bad & final_52_0 > bad & in_52_0 > bad
  let settle_k52_0_ns = (in_52_0 - t_en_rise)*1e9
  echo "settle_k52_0_ns = $&settle_k52_0_ns"
  if settle_k52_0_ns > slowest
    let slowest = settle_k52_0_ns
  end
else
  echo "settle_k52_0_ns failed"
  let failed = 1
end
let final_52_1 = bad
let in_52_1 = bad
meas tran final_52_1 avg v(vth52_1) from=2.1u to=2.19u
let err_52_1 = abs(v(vth52_1) - final_52_1)
meas tran in_52_1 when err_52_1=0.3m fall=last
if t_en_rise > bad & final_52_1 > bad & in_52_1 > bad
  let settle_k52_1_ns = (in_52_1 - t_en_rise)*1e9
  echo "settle_k52_1_ns = $&settle_k52_1_ns"
  if settle_k52_1_ns > slowest
    let slowest = settle_k52_1_ns
  end
else
  echo "settle_k52_1_ns failed"
  let failed = 1
end
let final_91_0 = bad
let in_91_0 = bad
meas tran final_91_0 avg v(vth91_0) from=2.1u to=2.19u
let err_91_0 = abs(v(vth91_0) - final_91_0)
meas tran in_91_0 when err_91_0=0.3m fall=last
if t_en_rise > bad & final_91_0 > bad & in_91_0 > bad
  let settle_k91_0_ns = (in_91_0 - t_en_rise)*1e9
  echo "settle_k91_0_ns = $&settle_k91_0_ns"
  if settle_k91_0_ns > slowest
    let slowest = settle_k91_0_ns
  end
else
  echo "settle_k91_0_ns failed"
  let failed = 1
end
let final_91_1 = bad
let in_91_1 = bad
meas tran final_91_1 avg v(vth91_1) from=2.1u to=2.19u
let err_91_1 = abs(v(vth91_1) - final_91_1)
meas tran in_91_1 when err_91_1=0.3m fall=last
if t_en_rise > bad & final_91_1 > bad & in_91_1 > bad
  let settle_k91_1_ns = (in_91_1 - t_en_rise)*1e9
  echo "settle_k91_1_ns = $&settle_k91_1_ns"
  if settle_k91_1_ns > slowest
    let slowest = settle_k91_1_ns
  end
else
  echo "settle_k91_1_ns failed"
  let failed = 1
end
echo "figures from the schematic netlist of ref_string"
if failed = 0
  echo "settle_max_ns = $&slowest"
else
  echo "settle_max_ns failed"
end
.endc

.end
