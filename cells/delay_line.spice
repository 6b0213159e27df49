.subckt delay_line stop run fine_sel1 fine_sel0 delay_en delay_trim3 delay_trim2 delay_trim1 delay_trim0 clk late chg vdd vss

* ENABLE AND INPUT GATING
* stop and clk are gated with delay_en, so a disabled line stays in its rest state.
Xeninv en_b delay_en vdd vss sg13g2_inv_1
Xstopg start_b stop delay_en vdd vss sg13g2_nand2_1
Xstopi start start_b vdd vss sg13g2_inv_1
Xclkg clkr_b clk delay_en vdd vss sg13g2_nand2_1     $ same gates as stop, so the input delays cancel
Xclki clkr clkr_b vdd vss sg13g2_inv_1

* TRIM DECODE
Xtinv3 trim3_b delay_trim3 vdd vss sg13g2_inv_1
Xtinv2 trim2_b delay_trim2 vdd vss sg13g2_inv_1
Xtinv1 trim1_b delay_trim1 vdd vss sg13g2_inv_1
Xtinv0 trim0_b delay_trim0 vdd vss sg13g2_inv_1

* FALLING-EDGE BIAS
* The sink current is (vdd - Vgs)/R, and the next stage detects a falling node at about the same
* Vgs, so the stage delay follows R*C and hardly the supply, the threshold or the temperature.
* A set trim bit shorts its segment, so a higher code is a faster line.
Xnen ntop en_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ a few mV at 6 uA
Xnr3 ntop nt2 vss rppd w=0.5u l=121.6u                                                      $ bit 3, eight units of 7.8 kohm, 15.2 um a unit
Xnr2 nt2 nt1 vss rppd w=0.5u l=60.8u                                                        $ bit 2, four units
Xnr1 nt1 nt0 vss rppd w=0.5u l=30.4u                                                        $ bit 1, two units
Xnr0 nt0 nfix vss rppd w=0.5u l=15.2u                                                       $ bit 0, one unit, about 6% of the delay at code 8
Xnrf nfix vbn vss rppd w=0.5u l=152u                                                        $ ten units, so codes 0 to 15 span 25 to 10 units
Xns3 ntop trim3_b nt2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ about 1 kohm on, against a 7.8 kohm unit
Xns2 nt2 trim2_b nt1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ about 1 kohm on, against a 7.8 kohm unit
Xns1 nt1 trim1_b nt0 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ about 1 kohm on, against a 7.8 kohm unit
Xns0 nt0 trim0_b nfix vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ about 1 kohm on, against a 7.8 kohm unit
Xndio vbn vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ long for mirror accuracy
Xnoff vbn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u        $ holds the sinks off while disabled
Xncap vbn vss cap_cmim w=6u l=6u                                                            $ 54 fF keeps the stage kicks off vbn

* RISING-EDGE BIAS
* The mirror image of the falling-edge bias, from a PMOS diode, so sf and fs corners track too.
Xpdio vbp vbp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ long for mirror accuracy
Xprf vbp pfix vss rppd w=0.5u l=152u                                                        $ same units as the falling-edge string
Xpr0 pfix pt0 vss rppd w=0.5u l=15.2u                                                       $ bit 0, one unit
Xpr1 pt0 pt1 vss rppd w=0.5u l=30.4u                                                        $ bit 1, two units
Xpr2 pt1 pt2 vss rppd w=0.5u l=60.8u                                                        $ bit 2, four units
Xpr3 pt2 pbot vss rppd w=0.5u l=121.6u                                                      $ bit 3, eight units
Xps0 pfix delay_trim0 pt0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ near ground, where an NMOS switch has the most drive
Xps1 pt0 delay_trim1 pt1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ near ground, where an NMOS switch has the most drive
Xps2 pt1 delay_trim2 pt2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ near ground, where an NMOS switch has the most drive
Xps3 pt2 delay_trim3 pbot vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ near ground, where an NMOS switch has the most drive
Xpen pbot delay_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ a few mV at 6 uA
Xpoff vbp delay_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ holds the sources off while disabled
Xpcap vbp vdd cap_cmim w=6u l=6u                                                            $ 54 fF, to vdd so vbp follows supply steps

* DELAY CELLS
Xcell0 tap0 start vbn vbp delay_en en_b vdd vss delay_cell
Xcell1 tap1 tap0 vbn vbp delay_en en_b vdd vss delay_cell
Xcell2 tap2 tap1 vbn vbp delay_en en_b vdd vss delay_cell
Xcell3 tap3 tap2 vbn vbp delay_en en_b vdd vss delay_cell
Xcell4 tap4 tap3 vbn vbp delay_en en_b vdd vss delay_cell
Xdum4 dum4 tap4 vbn en_b vdd vss delay_fall     $ loads tap 4 like the other taps

* CLOCK REPLICA
* clk passes a copy of the first cell, so the flop compares tap 4 minus tap 0, four steps, with
* one clock period. The search then ends on steps of 5 ns up to one trim step more.
Xcellr tapr clkr vbn vbp delay_en en_b vdd vss delay_cell
Xdumr dumr tapr vbn en_b vdd vss delay_fall

* TAP PICKOFF
Xpick0 tap0_b tap0 vdd vss sg13g2_inv_1
Xpick1 tap1_b tap1 vdd vss sg13g2_inv_1
Xpick2 tap2_b tap2 vdd vss sg13g2_inv_1
Xpick3 tap3_b tap3 vdd vss sg13g2_inv_1
Xpick4 tap4_b tap4 vdd vss sg13g2_inv_1
Xpickr tapr_b tapr vdd vss sg13g2_inv_1

* TRIM SAMPLE
* late is Q_N, high when tap 4 had not risen at the clock edge. It is also high while disabled.
Xsam4 sample tap4_b vdd vss sg13g2_inv_1
Xsamr sclk tapr_b vdd vss sg13g2_inv_1
Xflop sampled late sclk sample delay_en vdd vss sg13g2_dfrbp_1

* TAP MUX
Xsi1 fs1_b fine_sel1 vdd vss sg13g2_inv_1
Xsi0 fs0_b fine_sel0 vdd vss sg13g2_inv_1
Xt0 tap0_b m0 fs0_b fine_sel0 vdd vss tgate
Xt1 tap1_b m0 fine_sel0 fs0_b vdd vss tgate
Xt2 tap2_b m1 fs0_b fine_sel0 vdd vss tgate
Xt3 tap3_b m1 fine_sel0 fs0_b vdd vss tgate
Xt4 m0 tapsel_b fs1_b fine_sel1 vdd vss tgate
Xt5 m1 tapsel_b fine_sel1 fs1_b vdd vss tgate

* CHARGE GATE AND DRIVER
Xg chg_b run tapsel_b vdd vss sg13g2_nand2_1
Xdrv chg chg_b vdd vss sg13g2_inv_4

* WIRE ESTIMATES
Cwstart start vss 2f
Cwclkr clkr vss 2f
Cwvbn vbn vss 10f     $ runs along every cell
Cwvbp vbp vss 10f     $ runs along every cell
Cwtap0b tap0_b vss 3f
Cwtap1b tap1_b vss 3f
Cwtap2b tap2_b vss 3f
Cwtap3b tap3_b vss 3f
Cwsample sample vss 2f
Cwsclk sclk vss 2f
Cwm0 m0 vss 2f
Cwm1 m1 vss 2f
Cwtapsel tapsel_b vss 3f
Cwchg chg vss 10f
.ends delay_line

.subckt delay_cell out in vbn vbp en en_b vdd vss
Xfall mid in vbn en_b vdd vss delay_fall
Xrise out mid vbp en vdd vss delay_rise
.ends delay_cell

* Falls at the sink current until the next stage's NMOS gives up against its source current.
.subckt delay_fall out in vbn en_b vdd vss
Xup out in vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ senses a rising input near the bias PMOS Vgs, and resets the node
Xsw out in sink vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ switch only, small
Xsink sink vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the bias diode
Xhold sink en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ keeps the node defined while disabled
Xc out vss cap_cmim w=3.65u l=3.65u                                                        $ 20 fF, most of the node
Cw out vss 3f
.ends delay_fall

* Rises at the source current until the next stage's PMOS gives up against its sink current.
.subckt delay_rise out in vbp en vdd vss
Xdown out in vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ senses a falling input near the bias NMOS Vgs, and resets the node
Xsw out in src vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ switch only
Xsrc src vbp vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ twice the bias diode
Xhold src en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u      $ keeps the node defined while disabled
Xc out vss cap_cmim w=3.65u l=3.65u                                                       $ same as the falling stage
Cw out vss 3f
.ends delay_rise

.subckt tgate a b on on_b vdd vss
Xn a on b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum length, the mux passes buffered edges only
Xp a on_b b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ twice the NMOS for a balanced resistance
.ends tgate
