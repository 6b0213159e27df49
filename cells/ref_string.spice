.subckt ref_string vref vth trim_sel6 trim_sel5 trim_sel4 trim_sel3 trim_sel2 trim_sel1 trim_sel0 ref_en vdd vss

* ENABLE
Xen_inv en_b ref_en vdd vss ref_inv wn=0.5u wp=1u     $ two gate loads, minimum NMOS, PMOS twice as wide for mobility
Xen_buf en en_b vdd vss ref_inv wn=0.5u wp=1u         $ bottom switch and one NAND gate, minimum NMOS for leakage
Cw_en en vss 5f                                       $ wire estimate
Cw_en_b en_b vss 2f

* SELECT COMPLEMENTS
* The code is static, so these inverters are minimum size and their PMOS, which leaks most, is no
* wider than the NMOS.
Xsel0_inv sel0_b trim_sel0 vdd vss ref_inv wn=0.5u wp=0.5u     $ two decoder gates
Xsel1_inv sel1_b trim_sel1 vdd vss ref_inv wn=0.5u wp=0.5u
Xsel2_inv sel2_b trim_sel2 vdd vss ref_inv wn=0.5u wp=0.5u
Xsel3_inv sel3_b trim_sel3 vdd vss ref_inv wn=0.5u wp=0.5u
Xsel4_inv sel4_b trim_sel4 vdd vss ref_inv wn=0.5u wp=0.5u
Xsel5_inv sel5_b trim_sel5 vdd vss ref_inv wn=0.5u wp=0.5u
Cw_sel0 trim_sel0 vss 2f     $ wire estimate, to the leaf decoder
Cw_sel0_b sel0_b vss 2f
Cw_sel1 trim_sel1 vss 2f
Cw_sel1_b sel1_b vss 2f
Cw_sel2 trim_sel2 vss 8f     $ wire estimate along the level
Cw_sel2_b sel2_b vss 8f
Cw_sel3 trim_sel3 vss 5f
Cw_sel3_b sel3_b vss 5f
Cw_sel4 trim_sel4 vss 3f
Cw_sel4_b sel4_b vss 3f
Cw_sel5 trim_sel5 vss 2f
Cw_sel5_b sel5_b vss 2f

* LEAF DECODER
* leaf i is asserted when trim_sel1..0 equals i. NOR gates leave three of the four outputs low
* behind two PMOS in series, which keeps their leakage down in power-down.
* Each NOR stays beside its inverter in the deck, because the power-down operating point depends on
* the order. With the four NOR gates first it left the string 4 mV low at slow_cold, and ref_taps
* read 2.9 nA of off current, against the 0.92 nA that the string settles to within 0.9 us.
Xleaf0_nor leaf0 trim_sel1 trim_sel0 vdd vss ref_nor2 wn=0.5u wp=1u     $ 22 NMOS gates and one inverter, minimum NMOS for leakage, PMOS doubled for the two in series
Xleaf0_inv leaf0_b leaf0 vdd vss ref_inv wn=0.5u wp=0.5u                $ 22 PMOS gates, minimum, PMOS as narrow as the NMOS for leakage
Xleaf1_nor leaf1 trim_sel1 sel0_b vdd vss ref_nor2 wn=0.5u wp=1u
Xleaf1_inv leaf1_b leaf1 vdd vss ref_inv wn=0.5u wp=0.5u
Xleaf2_nor leaf2 sel1_b trim_sel0 vdd vss ref_nor2 wn=0.5u wp=1u
Xleaf2_inv leaf2_b leaf2 vdd vss ref_inv wn=0.5u wp=0.5u
Xleaf3_nor leaf3 sel1_b sel0_b vdd vss ref_nor2 wn=0.5u wp=1u
Xleaf3_inv leaf3_b leaf3 vdd vss ref_inv wn=0.5u wp=0.5u
Cw_leaf0 leaf0 vss 20f     $ wire estimate along the leaves
Cw_leaf0_b leaf0_b vss 20f
Cw_leaf1 leaf1 vss 20f
Cw_leaf1_b leaf1_b vss 20f
Cw_leaf2 leaf2 vss 20f
Cw_leaf2_b leaf2_b vss 20f
Cw_leaf3 leaf3 vss 20f
Cw_leaf3_b leaf3_b vss 20f

* LAST LEVEL GATED BY ENABLE
* Both last-level gates open in power-down, so vth keeps its charge on the hold capacitor.
* lo is the NOR of trim_sel6 and en_b, so trim_sel6 needs no inverter of its own.
Xhi_nand hi_b trim_sel6 en vdd vss ref_nand2 wn=0.5u wp=0.5u     $ minimum, one inverter load
Xhi_inv hi hi_b vdd vss ref_inv wn=0.5u wp=1u                    $ one 28 um gate, minimum NMOS for leakage
Xlo_nor lo trim_sel6 en_b vdd vss ref_nor2 wn=0.5u wp=1u         $ one inverter and one 28 um gate, PMOS no wider than the inverter it replaces
Xlo_inv lo_b lo vdd vss ref_inv wn=0.5u wp=1u                    $ one 28 um gate, minimum NMOS for leakage

* STRING SWITCH
* Only the bottom is cut in power-down. The string then rests at vref, which keeps the tree
* charged and leaves little voltage across the open last-level gates.
Xsw_bot str_bot en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 150 ohm at tt, under a string unit, narrow for leakage
Cw_bot str_bot vss 5f     $ wire estimate

* STRING
* Tap k sits 148 + k units above the bottom. Only taps 3 to 91 are drawn, and the untapped ends
* are merged into narrow resistors of about the unit's length. A resistor of width 2 um / n then
* has the body and head resistance of n units in the same proportion, so the ratio holds over the
* resistor corners and temperature. Their mismatch moves every tap by nearly the same ratio, which
* the trim takes up.
Xr_low1 low1 str_bot vss rppd w=0.5u l=1.515u     $ 151 units to tap 3 in 38 parts of 3.97 units, length set for the tap ratio at tt
Xr_low2 low2 low1 vss rppd w=0.5u l=1.515u
Xr_low3 low3 low2 vss rppd w=0.5u l=1.515u
Xr_low4 low4 low3 vss rppd w=0.5u l=1.515u
Xr_low5 low5 low4 vss rppd w=0.5u l=1.515u
Xr_low6 low6 low5 vss rppd w=0.5u l=1.515u
Xr_low7 low7 low6 vss rppd w=0.5u l=1.515u
Xr_low8 low8 low7 vss rppd w=0.5u l=1.515u
Xr_low9 low9 low8 vss rppd w=0.5u l=1.515u
Xr_low10 low10 low9 vss rppd w=0.5u l=1.515u
Xr_low11 low11 low10 vss rppd w=0.5u l=1.515u
Xr_low12 low12 low11 vss rppd w=0.5u l=1.515u
Xr_low13 low13 low12 vss rppd w=0.5u l=1.515u
Xr_low14 low14 low13 vss rppd w=0.5u l=1.515u
Xr_low15 low15 low14 vss rppd w=0.5u l=1.515u
Xr_low16 low16 low15 vss rppd w=0.5u l=1.515u
Xr_low17 low17 low16 vss rppd w=0.5u l=1.515u
Xr_low18 low18 low17 vss rppd w=0.5u l=1.515u
Xr_low19 low19 low18 vss rppd w=0.5u l=1.515u
Xr_low20 low20 low19 vss rppd w=0.5u l=1.515u
Xr_low21 low21 low20 vss rppd w=0.5u l=1.515u
Xr_low22 low22 low21 vss rppd w=0.5u l=1.515u
Xr_low23 low23 low22 vss rppd w=0.5u l=1.515u
Xr_low24 low24 low23 vss rppd w=0.5u l=1.515u
Xr_low25 low25 low24 vss rppd w=0.5u l=1.515u
Xr_low26 low26 low25 vss rppd w=0.5u l=1.515u
Xr_low27 low27 low26 vss rppd w=0.5u l=1.515u
Xr_low28 low28 low27 vss rppd w=0.5u l=1.515u
Xr_low29 low29 low28 vss rppd w=0.5u l=1.515u
Xr_low30 low30 low29 vss rppd w=0.5u l=1.515u
Xr_low31 low31 low30 vss rppd w=0.5u l=1.515u
Xr_low32 low32 low31 vss rppd w=0.5u l=1.515u
Xr_low33 low33 low32 vss rppd w=0.5u l=1.515u
Xr_low34 low34 low33 vss rppd w=0.5u l=1.515u
Xr_low35 low35 low34 vss rppd w=0.5u l=1.515u
Xr_low36 low36 low35 vss rppd w=0.5u l=1.515u
Xr_low37 low37 low36 vss rppd w=0.5u l=1.515u
Xr_low38 tap3 low37 vss rppd w=0.5u l=1.515u
Cw_tap3 tap3 vss 2f     $ wire estimate, string to mux
Xunit4 tap4 tap3 vss ref_unit
Xunit5 tap5 tap4 vss ref_unit
Xunit6 tap6 tap5 vss ref_unit
Xunit7 tap7 tap6 vss ref_unit
Xunit8 tap8 tap7 vss ref_unit
Xunit9 tap9 tap8 vss ref_unit
Xunit10 tap10 tap9 vss ref_unit
Xunit11 tap11 tap10 vss ref_unit
Xunit12 tap12 tap11 vss ref_unit
Xunit13 tap13 tap12 vss ref_unit
Xunit14 tap14 tap13 vss ref_unit
Xunit15 tap15 tap14 vss ref_unit
Xunit16 tap16 tap15 vss ref_unit
Xunit17 tap17 tap16 vss ref_unit
Xunit18 tap18 tap17 vss ref_unit
Xunit19 tap19 tap18 vss ref_unit
Xunit20 tap20 tap19 vss ref_unit
Xunit21 tap21 tap20 vss ref_unit
Xunit22 tap22 tap21 vss ref_unit
Xunit23 tap23 tap22 vss ref_unit
Xunit24 tap24 tap23 vss ref_unit
Xunit25 tap25 tap24 vss ref_unit
Xunit26 tap26 tap25 vss ref_unit
Xunit27 tap27 tap26 vss ref_unit
Xunit28 tap28 tap27 vss ref_unit
Xunit29 tap29 tap28 vss ref_unit
Xunit30 tap30 tap29 vss ref_unit
Xunit31 tap31 tap30 vss ref_unit
Xunit32 tap32 tap31 vss ref_unit
Xunit33 tap33 tap32 vss ref_unit
Xunit34 tap34 tap33 vss ref_unit
Xunit35 tap35 tap34 vss ref_unit
Xunit36 tap36 tap35 vss ref_unit
Xunit37 tap37 tap36 vss ref_unit
Xunit38 tap38 tap37 vss ref_unit
Xunit39 tap39 tap38 vss ref_unit
Xunit40 tap40 tap39 vss ref_unit
Xunit41 tap41 tap40 vss ref_unit
Xunit42 tap42 tap41 vss ref_unit
Xunit43 tap43 tap42 vss ref_unit
Xunit44 tap44 tap43 vss ref_unit
Xunit45 tap45 tap44 vss ref_unit
Xunit46 tap46 tap45 vss ref_unit
Xunit47 tap47 tap46 vss ref_unit
Xunit48 tap48 tap47 vss ref_unit
Xunit49 tap49 tap48 vss ref_unit
Xunit50 tap50 tap49 vss ref_unit
Xunit51 tap51 tap50 vss ref_unit
Xunit52 tap52 tap51 vss ref_unit
Xunit53 tap53 tap52 vss ref_unit
Xunit54 tap54 tap53 vss ref_unit
Xunit55 tap55 tap54 vss ref_unit
Xunit56 tap56 tap55 vss ref_unit
Xunit57 tap57 tap56 vss ref_unit
Xunit58 tap58 tap57 vss ref_unit
Xunit59 tap59 tap58 vss ref_unit
Xunit60 tap60 tap59 vss ref_unit
Xunit61 tap61 tap60 vss ref_unit
Xunit62 tap62 tap61 vss ref_unit
Xunit63 tap63 tap62 vss ref_unit
Xunit64 tap64 tap63 vss ref_unit
Xunit65 tap65 tap64 vss ref_unit
Xunit66 tap66 tap65 vss ref_unit
Xunit67 tap67 tap66 vss ref_unit
Xunit68 tap68 tap67 vss ref_unit
Xunit69 tap69 tap68 vss ref_unit
Xunit70 tap70 tap69 vss ref_unit
Xunit71 tap71 tap70 vss ref_unit
Xunit72 tap72 tap71 vss ref_unit
Xunit73 tap73 tap72 vss ref_unit
Xunit74 tap74 tap73 vss ref_unit
Xunit75 tap75 tap74 vss ref_unit
Xunit76 tap76 tap75 vss ref_unit
Xunit77 tap77 tap76 vss ref_unit
Xunit78 tap78 tap77 vss ref_unit
Xunit79 tap79 tap78 vss ref_unit
Xunit80 tap80 tap79 vss ref_unit
Xunit81 tap81 tap80 vss ref_unit
Xunit82 tap82 tap81 vss ref_unit
Xunit83 tap83 tap82 vss ref_unit
Xunit84 tap84 tap83 vss ref_unit
Xunit85 tap85 tap84 vss ref_unit
Xunit86 tap86 tap85 vss ref_unit
Xunit87 tap87 tap86 vss ref_unit
Xunit88 tap88 tap87 vss ref_unit
Xunit89 tap89 tap88 vss ref_unit
Xunit90 tap90 tap89 vss ref_unit
Xunit91 tap91 tap90 vss ref_unit
Xr_high1 high1 tap91 vss rppd w=0.55u l=1.54u     $ 11 units from tap 91 to vref in 3 parts, length set for the tap ratio at tt
Xr_high2 high2 high1 vss rppd w=0.55u l=1.54u
Xr_high3 vref high2 vss rppd w=0.55u l=1.54u

* MUX LEAVES
* Taps 4j to 4j + 3 go to m2_j. Tap 3 is wired to m2_0 directly, because taps 0 to 2 are never
* selected.
Cw_m2_0 tap3 vss 2f     $ wire estimate
Xleaf1 m2_1 tap4 tap5 tap6 tap7 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf2 m2_2 tap8 tap9 tap10 tap11 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf3 m2_3 tap12 tap13 tap14 tap15 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf4 m2_4 tap16 tap17 tap18 tap19 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf5 m2_5 tap20 tap21 tap22 tap23 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf6 m2_6 tap24 tap25 tap26 tap27 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf7 m2_7 tap28 tap29 tap30 tap31 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf8 m2_8 tap32 tap33 tap34 tap35 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf9 m2_9 tap36 tap37 tap38 tap39 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf10 m2_10 tap40 tap41 tap42 tap43 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf11 m2_11 tap44 tap45 tap46 tap47 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf12 m2_12 tap48 tap49 tap50 tap51 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf13 m2_13 tap52 tap53 tap54 tap55 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf14 m2_14 tap56 tap57 tap58 tap59 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf15 m2_15 tap60 tap61 tap62 tap63 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf16 m2_16 tap64 tap65 tap66 tap67 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf17 m2_17 tap68 tap69 tap70 tap71 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf18 m2_18 tap72 tap73 tap74 tap75 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf19 m2_19 tap76 tap77 tap78 tap79 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf20 m2_20 tap80 tap81 tap82 tap83 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf21 m2_21 tap84 tap85 tap86 tap87 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf
Xleaf22 m2_22 tap88 tap89 tap90 tap91 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss ref_leaf

* MUX LEVELS 2 TO 5
* m2_22 skips level 2, because taps 92 to 95 are never selected.
Xlevel2 m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 m3_7 m3_8 m3_9 m3_10
+ tap3 m2_1 m2_2 m2_3 m2_4 m2_5 m2_6 m2_7 m2_8 m2_9 m2_10 m2_11
+ m2_12 m2_13 m2_14 m2_15 m2_16 m2_17 m2_18 m2_19 m2_20 m2_21
+ trim_sel2 sel2_b vdd vss ref_level2
Cw_m3_11 m2_22 vss 3f     $ wire estimate, past level 2
Xlevel3 m4_0 m4_1 m4_2 m4_3 m4_4 m4_5
+ m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 m3_7 m3_8 m3_9 m3_10 m2_22
+ trim_sel3 sel3_b vdd vss ref_level3
Xlevel4 m5_0 m5_1 m5_2 m4_0 m4_1 m4_2 m4_3 m4_4 m4_5 trim_sel4 sel4_b vdd vss ref_level4
Xlevel5 m6_0 m6_1 m5_0 m5_1 m5_2 trim_sel5 sel5_b vdd vss ref_level5

* MUX LEVEL 6
Xtop_lo vth m6_0 lo lo_b vdd vss ref_tgate w=28u     $ 28 um, as in the full tree
Xtop_hi vth m6_1 hi hi_b vdd vss ref_tgate w=28u

* HOLD CAPACITOR
Xhold vth vss cap_cmim w=31.6u l=31.6u     $ 1.5 pF, the largest that lets the lowest tap settle from either rail at slow_cold
Cw_vth vth vss 10f                         $ wire estimate, to the comparator
.ends ref_string

* Junctions are 0.34 um long beside every gate.
.subckt ref_inv out in vdd vss wn=0.5u wp=1u
Xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ref_inv

.subckt ref_nor2 out a b vdd vss wn=0.5u wp=1u
Xna out a vss vss sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb out b mid vdd sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ref_nor2

.subckt ref_nand2 out a b vdd vss wn=0.5u wp=0.5u
Xna out a mid vss sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends ref_nand2

* NMOS and PMOS of the same width, because the NMOS carries the rise from 0 V.
.subckt ref_tgate out in on on_b vdd vss w=4u
Xn out on in vss sg13_lv_nmos w={w} l=0.13u as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
Xp out on_b in vdd sg13_lv_pmos w={w} l=0.13u as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
.ends ref_tgate

.subckt ref_unit top bottom vss
Xr top bottom vss rppd w=2u l=1.5u     $ 2 um wide for matching, 1.5 um long for 19 uA at res bcs
Cw top vss 2f                          $ wire estimate, tap to mux
.ends ref_unit

* Input i passes when leaf i is asserted (i = trim_sel1..0).
.subckt ref_leaf out in0 in1 in2 in3 leaf0 leaf0_b leaf1 leaf1_b leaf2 leaf2_b leaf3 leaf3_b vdd vss
Xtg0 out in0 leaf0 leaf0_b vdd vss ref_tgate w=4u     $ widths kept from the full tree, where they grow as sqrt(100/N) up the levels
Xtg1 out in1 leaf1 leaf1_b vdd vss ref_tgate w=4u
Xtg2 out in2 leaf2 leaf2_b vdd vss ref_tgate w=4u
Xtg3 out in3 leaf3 leaf3_b vdd vss ref_tgate w=4u
Cw out vss 3f     $ wire estimate, spans four leaf gates
.ends ref_leaf

* In each tree level an even input passes when sel is low and an odd one when it is high.
.subckt ref_level2 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11
+ in12 in13 in14 in15 in16 in17 in18 in19 in20 in21
+ sel sel_b vdd vss
Xtg0 out0 in0 sel_b sel vdd vss ref_tgate w=8u     $ 8 um, as in the full tree
Xtg1 out0 in1 sel sel_b vdd vss ref_tgate w=8u
Xtg2 out1 in2 sel_b sel vdd vss ref_tgate w=8u
Xtg3 out1 in3 sel sel_b vdd vss ref_tgate w=8u
Xtg4 out2 in4 sel_b sel vdd vss ref_tgate w=8u
Xtg5 out2 in5 sel sel_b vdd vss ref_tgate w=8u
Xtg6 out3 in6 sel_b sel vdd vss ref_tgate w=8u
Xtg7 out3 in7 sel sel_b vdd vss ref_tgate w=8u
Xtg8 out4 in8 sel_b sel vdd vss ref_tgate w=8u
Xtg9 out4 in9 sel sel_b vdd vss ref_tgate w=8u
Xtg10 out5 in10 sel_b sel vdd vss ref_tgate w=8u
Xtg11 out5 in11 sel sel_b vdd vss ref_tgate w=8u
Xtg12 out6 in12 sel_b sel vdd vss ref_tgate w=8u
Xtg13 out6 in13 sel sel_b vdd vss ref_tgate w=8u
Xtg14 out7 in14 sel_b sel vdd vss ref_tgate w=8u
Xtg15 out7 in15 sel sel_b vdd vss ref_tgate w=8u
Xtg16 out8 in16 sel_b sel vdd vss ref_tgate w=8u
Xtg17 out8 in17 sel sel_b vdd vss ref_tgate w=8u
Xtg18 out9 in18 sel_b sel vdd vss ref_tgate w=8u
Xtg19 out9 in19 sel sel_b vdd vss ref_tgate w=8u
Xtg20 out10 in20 sel_b sel vdd vss ref_tgate w=8u
Xtg21 out10 in21 sel sel_b vdd vss ref_tgate w=8u
Cw0 out0 vss 3f     $ wire estimate
Cw1 out1 vss 3f
Cw2 out2 vss 3f
Cw3 out3 vss 3f
Cw4 out4 vss 3f
Cw5 out5 vss 3f
Cw6 out6 vss 3f
Cw7 out7 vss 3f
Cw8 out8 vss 3f
Cw9 out9 vss 3f
Cw10 out10 vss 3f
.ends ref_level2

.subckt ref_level3 out0 out1 out2 out3 out4 out5
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11
+ sel sel_b vdd vss
Xtg0 out0 in0 sel_b sel vdd vss ref_tgate w=11u     $ 11 um, as in the full tree
Xtg1 out0 in1 sel sel_b vdd vss ref_tgate w=11u
Xtg2 out1 in2 sel_b sel vdd vss ref_tgate w=11u
Xtg3 out1 in3 sel sel_b vdd vss ref_tgate w=11u
Xtg4 out2 in4 sel_b sel vdd vss ref_tgate w=11u
Xtg5 out2 in5 sel sel_b vdd vss ref_tgate w=11u
Xtg6 out3 in6 sel_b sel vdd vss ref_tgate w=11u
Xtg7 out3 in7 sel sel_b vdd vss ref_tgate w=11u
Xtg8 out4 in8 sel_b sel vdd vss ref_tgate w=11u
Xtg9 out4 in9 sel sel_b vdd vss ref_tgate w=11u
Xtg10 out5 in10 sel_b sel vdd vss ref_tgate w=11u
Xtg11 out5 in11 sel sel_b vdd vss ref_tgate w=11u
Cw0 out0 vss 4f     $ wire estimate
Cw1 out1 vss 4f
Cw2 out2 vss 4f
Cw3 out3 vss 4f
Cw4 out4 vss 4f
Cw5 out5 vss 4f
.ends ref_level3

.subckt ref_level4 out0 out1 out2 in0 in1 in2 in3 in4 in5 sel sel_b vdd vss
Xtg0 out0 in0 sel_b sel vdd vss ref_tgate w=15u     $ 15 um, as in the full tree
Xtg1 out0 in1 sel sel_b vdd vss ref_tgate w=15u
Xtg2 out1 in2 sel_b sel vdd vss ref_tgate w=15u
Xtg3 out1 in3 sel sel_b vdd vss ref_tgate w=15u
Xtg4 out2 in4 sel_b sel vdd vss ref_tgate w=15u
Xtg5 out2 in5 sel sel_b vdd vss ref_tgate w=15u
Cw0 out0 vss 6f     $ wire estimate
Cw1 out1 vss 6f
Cw2 out2 vss 6f
.ends ref_level4

* in2 keeps a gate of its own although no code above 95 is used, so out1 floats whenever sel is
* high. Wired straight through, the open hi gate let the string leak onto a discharged vth in
* power-down and raised the off current by a third at fast_hot.
.subckt ref_level5 out0 out1 in0 in1 in2 sel sel_b vdd vss
Xtg0 out0 in0 sel_b sel vdd vss ref_tgate w=20u     $ 20 um, as in the full tree
Xtg1 out0 in1 sel sel_b vdd vss ref_tgate w=20u
Xtg2 out1 in2 sel_b sel vdd vss ref_tgate w=20u
Cw0 out0 vss 10f     $ wire estimate
Cw1 out1 vss 10f
.ends ref_level5
