ref_string tap voltages, string current and wake-up

.param vdd=1.2
.param vref=1.0
.include ../cells/ref_string.spice

* SUPPLIES
* Each block has its own vref and vdd, so the currents of xlow are measured alone.
vdd_low vdd_low_src 0 {vdd}
rdd_low vdd_low_src vdd_low 1
vref_low vref_low_src 0 {vref}
rref_low vref_low_src vref_low 100
vdd_high vdd_high_src 0 {vdd}
rdd_high vdd_high_src vdd_high 1
vref_high vref_high_src 0 {vref}
rref_high vref_high_src vref_high 100
vdd_drv vdd_drv 0 {vdd}

* ENABLE AND CODE
* ref_en rises at 200 ns, the code is 52 until 3.2 us, 0 until 5.2 us, 99 until 7.2 us,
* 3 until 8.7 us, then 91. Taps 3 and 91 are the ends of the selectable range. Codes 0 and 99
* select no tap, and their steps only move the mux before the tap 3 read.
ven en_src 0 pwl(0 0 200n 0 200.2n {vdd})
vsel6 sel6_src 0 pwl(0 0 5.2u 0 5.2002u {vdd} 7.2u {vdd} 7.2002u 0 8.7u 0 8.7002u {vdd})
vsel5 sel5_src 0 pwl(0 {vdd} 3.2u {vdd} 3.2002u 0 5.2u 0 5.2002u {vdd} 7.2u {vdd} 7.2002u 0)
vsel4 sel4_src 0 pwl(0 {vdd} 3.2u {vdd} 3.2002u 0 8.7u 0 8.7002u {vdd})
vsel3 sel3_src 0 pwl(0 0 8.7u 0 8.7002u {vdd})
vsel2 sel2_src 0 pwl(0 {vdd} 3.2u {vdd} 3.2002u 0)
vsel1 sel1_src 0 pwl(0 0 5.2u 0 5.2002u {vdd})
vsel0 sel0_src 0 pwl(0 0 5.2u 0 5.2002u {vdd})

xbuf_en ref_en en_src vdd_drv 0 sg13g2_buf_1
xbuf6 trim_sel6 sel6_src vdd_drv 0 sg13g2_buf_1
xbuf5 trim_sel5 sel5_src vdd_drv 0 sg13g2_buf_1
xbuf4 trim_sel4 sel4_src vdd_drv 0 sg13g2_buf_1
xbuf3 trim_sel3 sel3_src vdd_drv 0 sg13g2_buf_1
xbuf2 trim_sel2 sel2_src vdd_drv 0 sg13g2_buf_1
xbuf1 trim_sel1 sel1_src vdd_drv 0 sg13g2_buf_1
xbuf0 trim_sel0 sel0_src vdd_drv 0 sg13g2_buf_1

* BLOCKS
* The hold capacitor of xlow starts at 0 V and that of xhigh at 1.0 V.
xlow vref_low vth_low trim_sel6 trim_sel5 trim_sel4 trim_sel3 trim_sel2 trim_sel1 trim_sel0 ref_en vdd_low 0 ref_string
xhigh vref_high vth_high trim_sel6 trim_sel5 trim_sel4 trim_sel3 trim_sel2 trim_sel1 trim_sel0 ref_en vdd_high 0 ref_string
.ic v(vth_low)=0 v(vth_high)=1.0

* COMPARATOR INPUT
xcmp_low vth_low 0 cap_cmim w=7.07u l=7.07u ; 75 fF
xcmp_high vth_high 0 cap_cmim w=7.07u l=7.07u

.control
set num_threads=1
save v(vth_low) v(vth_high) v(ref_en) vref_low#branch vdd_low#branch
tran 0.5n 10.2u 0 2n

* MEASUREMENTS
* A failed meas keeps its old value, so every result starts at a sentinel.
let bad = -1e30
let en_high = bad
let t_en_rise = bad
let i_ref_off = bad
let i_dd_off = bad
let i_ref_on = bad
let v52_low = bad
let v52_high = bad
let v3 = bad
let v91 = bad
let drift_low = bad
let drift_high = bad
let t_in_low = bad
let t_in_high = bad

meas tran en_high find v(ref_en) at=1u
let en_mid = en_high/2
meas tran t_en_rise when v(ref_en)=$&en_mid rise=1
meas tran i_ref_off avg vref_low#branch from=100n to=190n
meas tran i_dd_off avg vdd_low#branch from=100n to=190n
meas tran i_ref_on avg vref_low#branch from=3.1u to=3.19u
meas tran v52_low avg v(vth_low) from=3.15u to=3.19u
meas tran v52_high avg v(vth_high) from=3.15u to=3.19u
meas tran v3 avg v(vth_low) from=8.65u to=8.69u
meas tran v91 avg v(vth_low) from=10.15u to=10.19u

* Settling ends at the last entry into the 0.3 mV band. The error is raised by 1 V
* after 3.15 us so that the later code steps add no crossing.
let err_low = abs(v(vth_low) - v52_low) + (time gt 3.15u)
let err_high = abs(v(vth_high) - v52_high) + (time gt 3.15u)
meas tran drift_low find err_low at=3u
meas tran drift_high find err_high at=3u
meas tran t_in_low when err_low=0.3m fall=last
meas tran t_in_high when err_high=0.3m fall=last

* RESULTS
echo "figures from the schematic netlist of ref_string"
if v52_low > bad
  echo "vth_k52_v = $&v52_low"
else
  echo "vth_k52_v failed"
end
if v3 > bad
  echo "vth_k3_v = $&v3"
else
  echo "vth_k3_v failed"
end
if v91 > bad
  echo "vth_k91_v = $&v91"
else
  echo "vth_k91_v failed"
end
if i_ref_on > bad
  let i_on_ua = -i_ref_on*1e6
  echo "i_on_ua = $&i_on_ua"
else
  echo "i_on_ua failed"
end
if i_ref_off > bad & i_dd_off > bad
  let i_off_na = -(i_ref_off + i_dd_off)*1e9
  echo "i_off_na = $&i_off_na"
else
  echo "i_off_na failed"
end
if t_en_rise > bad & t_in_low > bad & drift_low > bad & drift_low < 0.3m
  let settle_from0_ns = (t_in_low - t_en_rise)*1e9
  echo "settle_from0_ns = $&settle_from0_ns"
else
  echo "settle_from0_ns failed"
end
if t_en_rise > bad & t_in_high > bad & drift_high > bad & drift_high < 0.3m
  let settle_from1_ns = (t_in_high - t_en_rise)*1e9
  echo "settle_from1_ns = $&settle_from1_ns"
else
  echo "settle_from1_ns failed"
end
.endc

.end
