.subckt ampcal att vref chg dump trim5 trim4 trim3 trim2 trim1 trim0 level2 level1 level0 tx_req
+ busy cal_done range_err drift_hi drift_lo vdda vddd vss

* ANALOG BLOCKS
xbank att sel15 sel20 sel25 sel30 att_rst vdda vss atten_bank
xref vref vth ts6 ts5 ts4 ts3 ts2 ts1 ts0 ref_en vdda vss ref_string
xcmp att vth strobe dec valid vdda vss comparator
xdly stop run fs1 fs0 delay_en dt3 dt2 dt1 dt0 strobe late chg vdda vss delay_line

* DECISION RETURN
xbdec dec_q dec vddd vss sg13g2_buf_1
xbval valid_q valid vddd vss sg13g2_buf_1
xblate late_q late vddd vss sg13g2_buf_1
cw_dec dec vss 5f
cw_val valid vss 5f
cw_late late vss 5f

* SEARCH LOGIC
* The logic runs in Icarus through d_cosim, with its 50 MHz clock and reset made inside Icarus. Bridges switch
* at mid-supply with 10 ps delays, because the XSPICE default of 1 ns would shift every edge that
* reaches the analog blocks.
ain [trim5 trim4 trim3 trim2 trim1 trim0 level2 level1 level0 tx_req dec_q valid_q late_q]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_level2 d_level1 d_level0 d_tx_req d_dec d_valid d_late] ctrl_in
actrl [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_level2 d_level1 d_level0 d_tx_req d_dec d_valid d_late]
+ [d_run d_stop d_fs1 d_fs0 d_sel15 d_sel20 d_sel25 d_sel30 d_att_rst d_strobe d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0
+ d_ref_en d_dump d_busy d_cal_done d_range_err d_drift_hi d_drift_lo d_delay_en d_dt3 d_dt2 d_dt1 d_dt0] ampcal_ctrl
aout [d_run d_stop d_fs1 d_fs0 d_sel15 d_sel20 d_sel25 d_sel30 d_att_rst d_strobe d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0
+ d_ref_en d_dump d_busy d_cal_done d_range_err d_drift_hi d_drift_lo d_delay_en d_dt3 d_dt2 d_dt1 d_dt0]
+ [l_run l_stop l_fs1 l_fs0 l_sel15 l_sel20 l_sel25 l_sel30 l_att_rst l_strobe l_ts6 l_ts5 l_ts4 l_ts3 l_ts2 l_ts1 l_ts0
+ l_ref_en l_dump l_busy l_cal_done l_range_err l_drift_hi l_drift_lo l_delay_en l_dt3 l_dt2 l_dt1 l_dt0] ctrl_out
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
.model ampcal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_top.vvp"] delay=10p

* OUTPUT BUFFERS
xb_run run l_run vddd vss sg13g2_buf_1
xb_stop stop l_stop vddd vss sg13g2_buf_1
xb_fs1 fs1 l_fs1 vddd vss sg13g2_buf_1
xb_fs0 fs0 l_fs0 vddd vss sg13g2_buf_1
xb_s15 sel15 l_sel15 vddd vss sg13g2_buf_1
xb_s20 sel20 l_sel20 vddd vss sg13g2_buf_1
xb_s25 sel25 l_sel25 vddd vss sg13g2_buf_1
xb_s30 sel30 l_sel30 vddd vss sg13g2_buf_1
xb_rst att_rst l_att_rst vddd vss sg13g2_buf_1
xb_str strobe l_strobe vddd vss sg13g2_buf_1
xb_ts6 ts6 l_ts6 vddd vss sg13g2_buf_1
xb_ts5 ts5 l_ts5 vddd vss sg13g2_buf_1
xb_ts4 ts4 l_ts4 vddd vss sg13g2_buf_1
xb_ts3 ts3 l_ts3 vddd vss sg13g2_buf_1
xb_ts2 ts2 l_ts2 vddd vss sg13g2_buf_1
xb_ts1 ts1 l_ts1 vddd vss sg13g2_buf_1
xb_ts0 ts0 l_ts0 vddd vss sg13g2_buf_1
xb_ren ref_en l_ref_en vddd vss sg13g2_buf_1
xb_dump dump l_dump vddd vss sg13g2_buf_1
xb_busy busy l_busy vddd vss sg13g2_buf_1
xb_done cal_done l_cal_done vddd vss sg13g2_buf_1
xb_rerr range_err l_range_err vddd vss sg13g2_buf_1
xb_dhi drift_hi l_drift_hi vddd vss sg13g2_buf_1
xb_dlo drift_lo l_drift_lo vddd vss sg13g2_buf_1
xb_den delay_en l_delay_en vddd vss sg13g2_buf_1
xb_dt3 dt3 l_dt3 vddd vss sg13g2_buf_1
xb_dt2 dt2 l_dt2 vddd vss sg13g2_buf_1
xb_dt1 dt1 l_dt1 vddd vss sg13g2_buf_1
xb_dt0 dt0 l_dt0 vddd vss sg13g2_buf_1

* WIRE ESTIMATES
cw_strobe strobe vss 10f
cw_stop stop vss 10f
cw_run run vss 10f
cw_rst att_rst vss 20f

.ends ampcal
