Attenuator bank ratio at the 30 V setting
.include pulser.spice
.include ../cells/atten_bank.spice
.include ../cells/comparator.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* SUPPLY
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* LEVEL SELECT AND RESET
* Every group is selected, as at 30 V. The reset is released 100 ns before the transducer rises.
Vselect select 0 {vdd}
Xsel15 sel15 select vdd 0 sg13g2_buf_1
Xsel20 sel20 select vdd 0 sg13g2_buf_1
Xsel25 sel25 select vdd 0 sg13g2_buf_1
Xsel30 sel30 select vdd 0 sg13g2_buf_1
Vreset reset 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Xreset att_rst reset vdd 0 sg13g2_buf_1
Xbank att sel15 sel20 sel25 sel30 att_rst vdd 0 atten_bank

* TRANSDUCER SIDE
Vtx source 0 pwl(0 0 200n 0 300n 30)
Rtx source tx 100
Xtop tx att 0 top_cap

* COMPARATOR LOAD
Vth vth 0 0.8
Vstrobe strobe_in 0 0
Xstrobe strobe strobe_in vdd 0 sg13g2_buf_1
Xcomparator att vth strobe dec valid vdd 0 comparator
Xdecload decbuf dec vdd 0 sg13g2_buf_1
Xvalidload validbuf valid vdd 0 sg13g2_buf_1

.control
set num_threads=1
echo "bank_ratio: under signoff the bank, and the comparator once it is drawn, are their extracted netlists"
save v(att) v(tx)
tran 0.5n 600n

* HELD VALUE AT 30 V
let att_before = -1
let att_held = -1
let tx_held = -1
meas tran att_before find v(att) at=190n
meas tran att_held find v(att) at=550n
meas tran tx_held find v(tx) at=550n
if att_held < 0 or att_before < -0.5 or tx_held < 29.9
  echo "bank_ratio failed: a measure did not run, or tx had not reached 30 V"
else
  let att_at_30v_v = att_held
  let trim_needed_pct = 100*(att_held/0.8 - 1)
  let ratio_pct = 100*(att_held - att_before)/tx_held
  let reset_offset_mv = 1000*att_before
  print att_at_30v_v trim_needed_pct ratio_pct reset_offset_mv
end
.endc
.end
