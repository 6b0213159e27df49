.subckt delay_line stop run fine_sel1 fine_sel0 chg vdd vss

* INPUT BUFFER
xin stop_b stop vdd vss sg13g2_inv_1
xin2 tap0 stop_b vdd vss sg13g2_inv_1

* DELAY STAGES
* Two slow stages a tap keep the polarity. Each stage is a long-channel inverter into a 73 fF MIM load,
* so the tap delay rests mostly on a linear capacitor.
xd1a n1a tap0 vdd vss delay_stage
xd1b tap1 n1a vdd vss delay_stage
xd2a n2a tap1 vdd vss delay_stage
xd2b tap2 n2a vdd vss delay_stage
xd3a n3a tap2 vdd vss delay_stage
xd3b tap3 n3a vdd vss delay_stage

* TAP MUX
xsi1 fs1_b fine_sel1 vdd vss sg13g2_inv_1
xsi0 fs0_b fine_sel0 vdd vss sg13g2_inv_1
xt0 tap0 m0 fs0_b fine_sel0 vdd vss tgate
xt1 tap1 m0 fine_sel0 fs0_b vdd vss tgate
xt2 tap2 m1 fs0_b fine_sel0 vdd vss tgate
xt3 tap3 m1 fine_sel0 fs0_b vdd vss tgate
xt4 m0 tapsel fs1_b fine_sel1 vdd vss tgate
xt5 m1 tapsel fine_sel1 fs1_b vdd vss tgate

* CHARGE GATE AND DRIVER
* chg = run and not tap: the selected tap ends the charge that run began.
xrs tapsel_b tapsel vdd vss sg13g2_inv_1
xg chg_b run tapsel_b vdd vss sg13g2_nand2_1
xdrv chg chg_b vdd vss sg13g2_inv_4

* WIRE ESTIMATES
cw0 tap0 vss 3f
cw1 m0 vss 2f
cw2 m1 vss 2f
cw3 tapsel vss 3f
cw4 chg vss 10f

.ends delay_line

.subckt delay_stage out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn out in vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xc out vss cap_cmim w=5.6u l=5.6u
.ends delay_stage

.subckt tgate a b on on_b vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp a on_b b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tgate
