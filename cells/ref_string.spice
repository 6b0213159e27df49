* Written by scripts/ref_string_netlist.py. Edit the script and run it again.
.subckt ref_string vref vth trim_sel6 trim_sel5 trim_sel4 trim_sel3 trim_sel2 trim_sel1 trim_sel0 ref_en vdd vss

* ENABLE
Xinv_en_n en_b ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two gate loads, minimum
Xinv_en_p en_b ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
Xbuf_en_n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bottom switch and one NAND gate, minimum for leakage
Xbuf_en_p en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
Cw_en en vss 5f ; wire estimate
Cw_en_b en_b vss 2f

* SELECT COMPLEMENTS
Xinv_sel0_n sel0_b trim_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two decoder gates, minimum for leakage, the code is static
Xinv_sel0_p sel0_b trim_sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as wide as the NMOS, the code is static and the PMOS leaks most
Xinv_sel1_n sel1_b trim_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel1_p sel1_b trim_sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel2_n sel2_b trim_sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel2_p sel2_b trim_sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel3_n sel3_b trim_sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel3_p sel3_b trim_sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel4_n sel4_b trim_sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel4_p sel4_b trim_sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel5_n sel5_b trim_sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel5_p sel5_b trim_sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_sel0 trim_sel0 vss 2f ; wire estimate, to the leaf decoder
Cw_sel0_b sel0_b vss 2f
Cw_sel1 trim_sel1 vss 2f
Cw_sel1_b sel1_b vss 2f
Cw_sel2 trim_sel2 vss 8f ; wire estimate along the level
Cw_sel2_b sel2_b vss 8f
Cw_sel3 trim_sel3 vss 5f
Cw_sel3_b sel3_b vss 5f
Cw_sel4 trim_sel4 vss 3f
Cw_sel4_b sel4_b vss 3f
Cw_sel5 trim_sel5 vss 2f
Cw_sel5_b sel5_b vss 2f

* LEAF DECODER
* leaf i is asserted when trim_sel1..0 equals i. NOR gates leave three of the four
* outputs low behind two PMOS in series, which keeps their leakage down in power-down.
Xnor_leaf0_n1 leaf0 trim_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum for leakage, the code is static
Xnor_leaf0_n2 leaf0 trim_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf0_p1 nor_leaf0_x trim_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 22 NMOS gates and one inverter
Xnor_leaf0_p2 leaf0 trim_sel0 nor_leaf0_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf0_n leaf0_b leaf0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 22 PMOS gates, minimum for leakage
Xinv_leaf0_p leaf0_b leaf0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as wide as the NMOS, the code is static and the PMOS leaks most
Xnor_leaf1_n1 leaf1 trim_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf1_n2 leaf1 sel0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf1_p1 nor_leaf1_x trim_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_leaf1_p2 leaf1 sel0_b nor_leaf1_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf1_n leaf1_b leaf1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_leaf1_p leaf1_b leaf1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf2_n1 leaf2 sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf2_n2 leaf2 trim_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf2_p1 nor_leaf2_x sel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_leaf2_p2 leaf2 trim_sel0 nor_leaf2_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf2_n leaf2_b leaf2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_leaf2_p leaf2_b leaf2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf3_n1 leaf3 sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf3_n2 leaf3 sel0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf3_p1 nor_leaf3_x sel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_leaf3_p2 leaf3 sel0_b nor_leaf3_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf3_n leaf3_b leaf3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_leaf3_p leaf3_b leaf3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_leaf0 leaf0 vss 20f ; wire estimate along the leaves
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
Xnand_hi_n1 hi_b trim_sel6 nand_hi_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one inverter load
Xnand_hi_n2 nand_hi_x en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand_hi_p1 hi_b trim_sel6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one inverter load
Xnand_hi_p2 hi_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_hi_n hi hi_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 28 um TG gate, minimum for leakage
Xinv_hi_p hi hi_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
Xnor_lo_n1 lo trim_sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one inverter and one 28 um TG gate
Xnor_lo_n2 lo en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_lo_p1 nor_lo_x trim_sel6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, no wider than the inverter it replaces, for leakage
Xnor_lo_p2 lo en_b nor_lo_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_lo_n lo_b lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 28 um TG gate, minimum for leakage
Xinv_lo_p lo_b lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility

* STRING SWITCH
* Only the bottom is cut in power-down. The string then rests at vref, which keeps the tree
* charged and leaves little voltage across the open last-level gates.
Xsw_bot str_bot en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 150 ohm at tt, under a string unit, narrow for leakage
Cw_bot str_bot vss 5f ; wire estimate

* STRING
* Tap k sits 148 + k units above the bottom. Only taps 3 to 91 are drawn, and the
* untapped ends are merged into narrow resistors of about the unit's length. A resistor
* of width 2 um / n then has the body and head resistance of n units in the same
* proportion, so the ratio holds over the resistor corners and temperature. Their mismatch
* moves every tap by nearly the same ratio, which the trim takes up.
Xr_low1 low1 str_bot vss rppd w=0.5u l=1.515u ; 151 units from the bottom to tap 3 in 38 parts of 3.97 units, length set for the tap ratio at tt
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
Xr152 tap4 tap3 vss rppd w=2u l=1.5u ; 2 um wide for matching, 1.5 um long for 19 uA at res bcs
Xr153 tap5 tap4 vss rppd w=2u l=1.5u
Xr154 tap6 tap5 vss rppd w=2u l=1.5u
Xr155 tap7 tap6 vss rppd w=2u l=1.5u
Xr156 tap8 tap7 vss rppd w=2u l=1.5u
Xr157 tap9 tap8 vss rppd w=2u l=1.5u
Xr158 tap10 tap9 vss rppd w=2u l=1.5u
Xr159 tap11 tap10 vss rppd w=2u l=1.5u
Xr160 tap12 tap11 vss rppd w=2u l=1.5u
Xr161 tap13 tap12 vss rppd w=2u l=1.5u
Xr162 tap14 tap13 vss rppd w=2u l=1.5u
Xr163 tap15 tap14 vss rppd w=2u l=1.5u
Xr164 tap16 tap15 vss rppd w=2u l=1.5u
Xr165 tap17 tap16 vss rppd w=2u l=1.5u
Xr166 tap18 tap17 vss rppd w=2u l=1.5u
Xr167 tap19 tap18 vss rppd w=2u l=1.5u
Xr168 tap20 tap19 vss rppd w=2u l=1.5u
Xr169 tap21 tap20 vss rppd w=2u l=1.5u
Xr170 tap22 tap21 vss rppd w=2u l=1.5u
Xr171 tap23 tap22 vss rppd w=2u l=1.5u
Xr172 tap24 tap23 vss rppd w=2u l=1.5u
Xr173 tap25 tap24 vss rppd w=2u l=1.5u
Xr174 tap26 tap25 vss rppd w=2u l=1.5u
Xr175 tap27 tap26 vss rppd w=2u l=1.5u
Xr176 tap28 tap27 vss rppd w=2u l=1.5u
Xr177 tap29 tap28 vss rppd w=2u l=1.5u
Xr178 tap30 tap29 vss rppd w=2u l=1.5u
Xr179 tap31 tap30 vss rppd w=2u l=1.5u
Xr180 tap32 tap31 vss rppd w=2u l=1.5u
Xr181 tap33 tap32 vss rppd w=2u l=1.5u
Xr182 tap34 tap33 vss rppd w=2u l=1.5u
Xr183 tap35 tap34 vss rppd w=2u l=1.5u
Xr184 tap36 tap35 vss rppd w=2u l=1.5u
Xr185 tap37 tap36 vss rppd w=2u l=1.5u
Xr186 tap38 tap37 vss rppd w=2u l=1.5u
Xr187 tap39 tap38 vss rppd w=2u l=1.5u
Xr188 tap40 tap39 vss rppd w=2u l=1.5u
Xr189 tap41 tap40 vss rppd w=2u l=1.5u
Xr190 tap42 tap41 vss rppd w=2u l=1.5u
Xr191 tap43 tap42 vss rppd w=2u l=1.5u
Xr192 tap44 tap43 vss rppd w=2u l=1.5u
Xr193 tap45 tap44 vss rppd w=2u l=1.5u
Xr194 tap46 tap45 vss rppd w=2u l=1.5u
Xr195 tap47 tap46 vss rppd w=2u l=1.5u
Xr196 tap48 tap47 vss rppd w=2u l=1.5u
Xr197 tap49 tap48 vss rppd w=2u l=1.5u
Xr198 tap50 tap49 vss rppd w=2u l=1.5u
Xr199 tap51 tap50 vss rppd w=2u l=1.5u
Xr200 tap52 tap51 vss rppd w=2u l=1.5u
Xr201 tap53 tap52 vss rppd w=2u l=1.5u
Xr202 tap54 tap53 vss rppd w=2u l=1.5u
Xr203 tap55 tap54 vss rppd w=2u l=1.5u
Xr204 tap56 tap55 vss rppd w=2u l=1.5u
Xr205 tap57 tap56 vss rppd w=2u l=1.5u
Xr206 tap58 tap57 vss rppd w=2u l=1.5u
Xr207 tap59 tap58 vss rppd w=2u l=1.5u
Xr208 tap60 tap59 vss rppd w=2u l=1.5u
Xr209 tap61 tap60 vss rppd w=2u l=1.5u
Xr210 tap62 tap61 vss rppd w=2u l=1.5u
Xr211 tap63 tap62 vss rppd w=2u l=1.5u
Xr212 tap64 tap63 vss rppd w=2u l=1.5u
Xr213 tap65 tap64 vss rppd w=2u l=1.5u
Xr214 tap66 tap65 vss rppd w=2u l=1.5u
Xr215 tap67 tap66 vss rppd w=2u l=1.5u
Xr216 tap68 tap67 vss rppd w=2u l=1.5u
Xr217 tap69 tap68 vss rppd w=2u l=1.5u
Xr218 tap70 tap69 vss rppd w=2u l=1.5u
Xr219 tap71 tap70 vss rppd w=2u l=1.5u
Xr220 tap72 tap71 vss rppd w=2u l=1.5u
Xr221 tap73 tap72 vss rppd w=2u l=1.5u
Xr222 tap74 tap73 vss rppd w=2u l=1.5u
Xr223 tap75 tap74 vss rppd w=2u l=1.5u
Xr224 tap76 tap75 vss rppd w=2u l=1.5u
Xr225 tap77 tap76 vss rppd w=2u l=1.5u
Xr226 tap78 tap77 vss rppd w=2u l=1.5u
Xr227 tap79 tap78 vss rppd w=2u l=1.5u
Xr228 tap80 tap79 vss rppd w=2u l=1.5u
Xr229 tap81 tap80 vss rppd w=2u l=1.5u
Xr230 tap82 tap81 vss rppd w=2u l=1.5u
Xr231 tap83 tap82 vss rppd w=2u l=1.5u
Xr232 tap84 tap83 vss rppd w=2u l=1.5u
Xr233 tap85 tap84 vss rppd w=2u l=1.5u
Xr234 tap86 tap85 vss rppd w=2u l=1.5u
Xr235 tap87 tap86 vss rppd w=2u l=1.5u
Xr236 tap88 tap87 vss rppd w=2u l=1.5u
Xr237 tap89 tap88 vss rppd w=2u l=1.5u
Xr238 tap90 tap89 vss rppd w=2u l=1.5u
Xr239 tap91 tap90 vss rppd w=2u l=1.5u
Xr_high1 high1 tap91 vss rppd w=0.55u l=1.54u ; 11 units from tap 91 to vref in 3 parts, length set for the tap ratio at tt
Xr_high2 high2 high1 vss rppd w=0.55u l=1.54u
Xr_high3 vref high2 vss rppd w=0.55u l=1.54u

* TAP WIRES
Cw_tap3 tap3 vss 2f ; wire estimate, string to mux
Cw_tap4 tap4 vss 2f
Cw_tap5 tap5 vss 2f
Cw_tap6 tap6 vss 2f
Cw_tap7 tap7 vss 2f
Cw_tap8 tap8 vss 2f
Cw_tap9 tap9 vss 2f
Cw_tap10 tap10 vss 2f
Cw_tap11 tap11 vss 2f
Cw_tap12 tap12 vss 2f
Cw_tap13 tap13 vss 2f
Cw_tap14 tap14 vss 2f
Cw_tap15 tap15 vss 2f
Cw_tap16 tap16 vss 2f
Cw_tap17 tap17 vss 2f
Cw_tap18 tap18 vss 2f
Cw_tap19 tap19 vss 2f
Cw_tap20 tap20 vss 2f
Cw_tap21 tap21 vss 2f
Cw_tap22 tap22 vss 2f
Cw_tap23 tap23 vss 2f
Cw_tap24 tap24 vss 2f
Cw_tap25 tap25 vss 2f
Cw_tap26 tap26 vss 2f
Cw_tap27 tap27 vss 2f
Cw_tap28 tap28 vss 2f
Cw_tap29 tap29 vss 2f
Cw_tap30 tap30 vss 2f
Cw_tap31 tap31 vss 2f
Cw_tap32 tap32 vss 2f
Cw_tap33 tap33 vss 2f
Cw_tap34 tap34 vss 2f
Cw_tap35 tap35 vss 2f
Cw_tap36 tap36 vss 2f
Cw_tap37 tap37 vss 2f
Cw_tap38 tap38 vss 2f
Cw_tap39 tap39 vss 2f
Cw_tap40 tap40 vss 2f
Cw_tap41 tap41 vss 2f
Cw_tap42 tap42 vss 2f
Cw_tap43 tap43 vss 2f
Cw_tap44 tap44 vss 2f
Cw_tap45 tap45 vss 2f
Cw_tap46 tap46 vss 2f
Cw_tap47 tap47 vss 2f
Cw_tap48 tap48 vss 2f
Cw_tap49 tap49 vss 2f
Cw_tap50 tap50 vss 2f
Cw_tap51 tap51 vss 2f
Cw_tap52 tap52 vss 2f
Cw_tap53 tap53 vss 2f
Cw_tap54 tap54 vss 2f
Cw_tap55 tap55 vss 2f
Cw_tap56 tap56 vss 2f
Cw_tap57 tap57 vss 2f
Cw_tap58 tap58 vss 2f
Cw_tap59 tap59 vss 2f
Cw_tap60 tap60 vss 2f
Cw_tap61 tap61 vss 2f
Cw_tap62 tap62 vss 2f
Cw_tap63 tap63 vss 2f
Cw_tap64 tap64 vss 2f
Cw_tap65 tap65 vss 2f
Cw_tap66 tap66 vss 2f
Cw_tap67 tap67 vss 2f
Cw_tap68 tap68 vss 2f
Cw_tap69 tap69 vss 2f
Cw_tap70 tap70 vss 2f
Cw_tap71 tap71 vss 2f
Cw_tap72 tap72 vss 2f
Cw_tap73 tap73 vss 2f
Cw_tap74 tap74 vss 2f
Cw_tap75 tap75 vss 2f
Cw_tap76 tap76 vss 2f
Cw_tap77 tap77 vss 2f
Cw_tap78 tap78 vss 2f
Cw_tap79 tap79 vss 2f
Cw_tap80 tap80 vss 2f
Cw_tap81 tap81 vss 2f
Cw_tap82 tap82 vss 2f
Cw_tap83 tap83 vss 2f
Cw_tap84 tap84 vss 2f
Cw_tap85 tap85 vss 2f
Cw_tap86 tap86 vss 2f
Cw_tap87 tap87 vss 2f
Cw_tap88 tap88 vss 2f
Cw_tap89 tap89 vss 2f
Cw_tap90 tap90 vss 2f
Cw_tap91 tap91 vss 2f

* MUX LEAVES
* Tap 4j + i goes to m2_j when leaf i is asserted (i = trim_sel1..0). Tap 3 is wired to
* m2_0 directly, because taps 0 to 2 are never selected.
Xtg0_4_n m2_1 leaf0 tap4 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as wide as the PMOS, it carries the rise from 0 V
Xtg0_4_p m2_1 leaf0_b tap4 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um, widths kept from the full tree, where they grow as sqrt(100/N) up the levels
Xtg0_5_n m2_1 leaf1 tap5 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_5_p m2_1 leaf1_b tap5 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_6_n m2_1 leaf2 tap6 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_6_p m2_1 leaf2_b tap6 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_7_n m2_1 leaf3 tap7 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_7_p m2_1 leaf3_b tap7 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_8_n m2_2 leaf0 tap8 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_8_p m2_2 leaf0_b tap8 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_9_n m2_2 leaf1 tap9 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_9_p m2_2 leaf1_b tap9 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_10_n m2_2 leaf2 tap10 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_10_p m2_2 leaf2_b tap10 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_11_n m2_2 leaf3 tap11 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_11_p m2_2 leaf3_b tap11 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_12_n m2_3 leaf0 tap12 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_12_p m2_3 leaf0_b tap12 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_13_n m2_3 leaf1 tap13 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_13_p m2_3 leaf1_b tap13 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_14_n m2_3 leaf2 tap14 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_14_p m2_3 leaf2_b tap14 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_15_n m2_3 leaf3 tap15 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_15_p m2_3 leaf3_b tap15 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_16_n m2_4 leaf0 tap16 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_16_p m2_4 leaf0_b tap16 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_17_n m2_4 leaf1 tap17 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_17_p m2_4 leaf1_b tap17 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_18_n m2_4 leaf2 tap18 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_18_p m2_4 leaf2_b tap18 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_19_n m2_4 leaf3 tap19 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_19_p m2_4 leaf3_b tap19 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_20_n m2_5 leaf0 tap20 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_20_p m2_5 leaf0_b tap20 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_21_n m2_5 leaf1 tap21 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_21_p m2_5 leaf1_b tap21 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_22_n m2_5 leaf2 tap22 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_22_p m2_5 leaf2_b tap22 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_23_n m2_5 leaf3 tap23 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_23_p m2_5 leaf3_b tap23 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_24_n m2_6 leaf0 tap24 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_24_p m2_6 leaf0_b tap24 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_25_n m2_6 leaf1 tap25 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_25_p m2_6 leaf1_b tap25 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_26_n m2_6 leaf2 tap26 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_26_p m2_6 leaf2_b tap26 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_27_n m2_6 leaf3 tap27 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_27_p m2_6 leaf3_b tap27 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_28_n m2_7 leaf0 tap28 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_28_p m2_7 leaf0_b tap28 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_29_n m2_7 leaf1 tap29 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_29_p m2_7 leaf1_b tap29 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_30_n m2_7 leaf2 tap30 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_30_p m2_7 leaf2_b tap30 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_31_n m2_7 leaf3 tap31 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_31_p m2_7 leaf3_b tap31 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_32_n m2_8 leaf0 tap32 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_32_p m2_8 leaf0_b tap32 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_33_n m2_8 leaf1 tap33 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_33_p m2_8 leaf1_b tap33 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_34_n m2_8 leaf2 tap34 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_34_p m2_8 leaf2_b tap34 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_35_n m2_8 leaf3 tap35 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_35_p m2_8 leaf3_b tap35 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_36_n m2_9 leaf0 tap36 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_36_p m2_9 leaf0_b tap36 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_37_n m2_9 leaf1 tap37 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_37_p m2_9 leaf1_b tap37 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_38_n m2_9 leaf2 tap38 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_38_p m2_9 leaf2_b tap38 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_39_n m2_9 leaf3 tap39 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_39_p m2_9 leaf3_b tap39 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_40_n m2_10 leaf0 tap40 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_40_p m2_10 leaf0_b tap40 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_41_n m2_10 leaf1 tap41 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_41_p m2_10 leaf1_b tap41 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_42_n m2_10 leaf2 tap42 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_42_p m2_10 leaf2_b tap42 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_43_n m2_10 leaf3 tap43 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_43_p m2_10 leaf3_b tap43 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_44_n m2_11 leaf0 tap44 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_44_p m2_11 leaf0_b tap44 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_45_n m2_11 leaf1 tap45 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_45_p m2_11 leaf1_b tap45 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_46_n m2_11 leaf2 tap46 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_46_p m2_11 leaf2_b tap46 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_47_n m2_11 leaf3 tap47 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_47_p m2_11 leaf3_b tap47 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_48_n m2_12 leaf0 tap48 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_48_p m2_12 leaf0_b tap48 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_49_n m2_12 leaf1 tap49 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_49_p m2_12 leaf1_b tap49 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_50_n m2_12 leaf2 tap50 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_50_p m2_12 leaf2_b tap50 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_51_n m2_12 leaf3 tap51 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_51_p m2_12 leaf3_b tap51 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_52_n m2_13 leaf0 tap52 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_52_p m2_13 leaf0_b tap52 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_53_n m2_13 leaf1 tap53 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_53_p m2_13 leaf1_b tap53 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_54_n m2_13 leaf2 tap54 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_54_p m2_13 leaf2_b tap54 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_55_n m2_13 leaf3 tap55 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_55_p m2_13 leaf3_b tap55 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_56_n m2_14 leaf0 tap56 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_56_p m2_14 leaf0_b tap56 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_57_n m2_14 leaf1 tap57 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_57_p m2_14 leaf1_b tap57 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_58_n m2_14 leaf2 tap58 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_58_p m2_14 leaf2_b tap58 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_59_n m2_14 leaf3 tap59 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_59_p m2_14 leaf3_b tap59 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_60_n m2_15 leaf0 tap60 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_60_p m2_15 leaf0_b tap60 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_61_n m2_15 leaf1 tap61 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_61_p m2_15 leaf1_b tap61 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_62_n m2_15 leaf2 tap62 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_62_p m2_15 leaf2_b tap62 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_63_n m2_15 leaf3 tap63 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_63_p m2_15 leaf3_b tap63 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_64_n m2_16 leaf0 tap64 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_64_p m2_16 leaf0_b tap64 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_65_n m2_16 leaf1 tap65 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_65_p m2_16 leaf1_b tap65 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_66_n m2_16 leaf2 tap66 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_66_p m2_16 leaf2_b tap66 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_67_n m2_16 leaf3 tap67 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_67_p m2_16 leaf3_b tap67 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_68_n m2_17 leaf0 tap68 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_68_p m2_17 leaf0_b tap68 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_69_n m2_17 leaf1 tap69 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_69_p m2_17 leaf1_b tap69 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_70_n m2_17 leaf2 tap70 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_70_p m2_17 leaf2_b tap70 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_71_n m2_17 leaf3 tap71 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_71_p m2_17 leaf3_b tap71 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_72_n m2_18 leaf0 tap72 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_72_p m2_18 leaf0_b tap72 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_73_n m2_18 leaf1 tap73 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_73_p m2_18 leaf1_b tap73 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_74_n m2_18 leaf2 tap74 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_74_p m2_18 leaf2_b tap74 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_75_n m2_18 leaf3 tap75 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_75_p m2_18 leaf3_b tap75 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_76_n m2_19 leaf0 tap76 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_76_p m2_19 leaf0_b tap76 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_77_n m2_19 leaf1 tap77 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_77_p m2_19 leaf1_b tap77 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_78_n m2_19 leaf2 tap78 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_78_p m2_19 leaf2_b tap78 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_79_n m2_19 leaf3 tap79 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_79_p m2_19 leaf3_b tap79 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_80_n m2_20 leaf0 tap80 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_80_p m2_20 leaf0_b tap80 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_81_n m2_20 leaf1 tap81 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_81_p m2_20 leaf1_b tap81 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_82_n m2_20 leaf2 tap82 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_82_p m2_20 leaf2_b tap82 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_83_n m2_20 leaf3 tap83 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_83_p m2_20 leaf3_b tap83 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_84_n m2_21 leaf0 tap84 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_84_p m2_21 leaf0_b tap84 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_85_n m2_21 leaf1 tap85 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_85_p m2_21 leaf1_b tap85 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_86_n m2_21 leaf2 tap86 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_86_p m2_21 leaf2_b tap86 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_87_n m2_21 leaf3 tap87 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_87_p m2_21 leaf3_b tap87 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_88_n m2_22 leaf0 tap88 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_88_p m2_22 leaf0_b tap88 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_89_n m2_22 leaf1 tap89 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_89_p m2_22 leaf1_b tap89 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_90_n m2_22 leaf2 tap90 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_90_p m2_22 leaf2_b tap90 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_91_n m2_22 leaf3 tap91 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtg0_91_p m2_22 leaf3_b tap91 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_m2_0 tap3 vss 2f ; wire estimate
Cw_m2_1 m2_1 vss 3f ; spans four leaf gates
Cw_m2_2 m2_2 vss 3f
Cw_m2_3 m2_3 vss 3f
Cw_m2_4 m2_4 vss 3f
Cw_m2_5 m2_5 vss 3f
Cw_m2_6 m2_6 vss 3f
Cw_m2_7 m2_7 vss 3f
Cw_m2_8 m2_8 vss 3f
Cw_m2_9 m2_9 vss 3f
Cw_m2_10 m2_10 vss 3f
Cw_m2_11 m2_11 vss 3f
Cw_m2_12 m2_12 vss 3f
Cw_m2_13 m2_13 vss 3f
Cw_m2_14 m2_14 vss 3f
Cw_m2_15 m2_15 vss 3f
Cw_m2_16 m2_16 vss 3f
Cw_m2_17 m2_17 vss 3f
Cw_m2_18 m2_18 vss 3f
Cw_m2_19 m2_19 vss 3f
Cw_m2_20 m2_20 vss 3f
Cw_m2_21 m2_21 vss 3f
Cw_m2_22 m2_22 vss 3f

* MUX LEVEL 2
Xtg2_0_n m3_0 sel2_b tap3 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as wide as the PMOS
Xtg2_0_p m3_0 trim_sel2 tap3 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um, as in the full tree
Xtg2_1_n m3_0 trim_sel2 m2_1 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_1_p m3_0 sel2_b m2_1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_2_n m3_1 sel2_b m2_2 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_2_p m3_1 trim_sel2 m2_2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_3_n m3_1 trim_sel2 m2_3 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_3_p m3_1 sel2_b m2_3 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_4_n m3_2 sel2_b m2_4 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_4_p m3_2 trim_sel2 m2_4 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_5_n m3_2 trim_sel2 m2_5 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_5_p m3_2 sel2_b m2_5 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_6_n m3_3 sel2_b m2_6 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_6_p m3_3 trim_sel2 m2_6 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_7_n m3_3 trim_sel2 m2_7 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_7_p m3_3 sel2_b m2_7 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_8_n m3_4 sel2_b m2_8 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_8_p m3_4 trim_sel2 m2_8 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_9_n m3_4 trim_sel2 m2_9 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_9_p m3_4 sel2_b m2_9 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_10_n m3_5 sel2_b m2_10 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_10_p m3_5 trim_sel2 m2_10 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_11_n m3_5 trim_sel2 m2_11 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_11_p m3_5 sel2_b m2_11 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_12_n m3_6 sel2_b m2_12 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_12_p m3_6 trim_sel2 m2_12 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_13_n m3_6 trim_sel2 m2_13 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_13_p m3_6 sel2_b m2_13 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_14_n m3_7 sel2_b m2_14 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_14_p m3_7 trim_sel2 m2_14 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_15_n m3_7 trim_sel2 m2_15 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_15_p m3_7 sel2_b m2_15 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_16_n m3_8 sel2_b m2_16 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_16_p m3_8 trim_sel2 m2_16 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_17_n m3_8 trim_sel2 m2_17 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_17_p m3_8 sel2_b m2_17 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_18_n m3_9 sel2_b m2_18 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_18_p m3_9 trim_sel2 m2_18 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_19_n m3_9 trim_sel2 m2_19 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_19_p m3_9 sel2_b m2_19 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_20_n m3_10 sel2_b m2_20 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_20_p m3_10 trim_sel2 m2_20 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_21_n m3_10 trim_sel2 m2_21 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtg2_21_p m3_10 sel2_b m2_21 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cw_m3_0 m3_0 vss 3f ; wire estimate
Cw_m3_1 m3_1 vss 3f
Cw_m3_2 m3_2 vss 3f
Cw_m3_3 m3_3 vss 3f
Cw_m3_4 m3_4 vss 3f
Cw_m3_5 m3_5 vss 3f
Cw_m3_6 m3_6 vss 3f
Cw_m3_7 m3_7 vss 3f
Cw_m3_8 m3_8 vss 3f
Cw_m3_9 m3_9 vss 3f
Cw_m3_10 m3_10 vss 3f
Cw_m3_11 m2_22 vss 3f

* MUX LEVEL 3
* m2_22 comes straight to this level, because taps 92 to 95 are never selected.
Xtg3_0_n m4_0 sel3_b m3_0 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u ; as wide as the PMOS
Xtg3_0_p m4_0 trim_sel3 m3_0 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u ; 11 um, as in the full tree
Xtg3_1_n m4_0 trim_sel3 m3_1 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_1_p m4_0 sel3_b m3_1 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_2_n m4_1 sel3_b m3_2 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_2_p m4_1 trim_sel3 m3_2 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_3_n m4_1 trim_sel3 m3_3 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_3_p m4_1 sel3_b m3_3 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_4_n m4_2 sel3_b m3_4 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_4_p m4_2 trim_sel3 m3_4 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_5_n m4_2 trim_sel3 m3_5 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_5_p m4_2 sel3_b m3_5 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_6_n m4_3 sel3_b m3_6 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_6_p m4_3 trim_sel3 m3_6 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_7_n m4_3 trim_sel3 m3_7 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_7_p m4_3 sel3_b m3_7 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_8_n m4_4 sel3_b m3_8 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_8_p m4_4 trim_sel3 m3_8 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_9_n m4_4 trim_sel3 m3_9 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_9_p m4_4 sel3_b m3_9 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_10_n m4_5 sel3_b m3_10 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_10_p m4_5 trim_sel3 m3_10 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_11_n m4_5 trim_sel3 m2_22 vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xtg3_11_p m4_5 sel3_b m2_22 vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Cw_m4_0 m4_0 vss 4f ; wire estimate
Cw_m4_1 m4_1 vss 4f
Cw_m4_2 m4_2 vss 4f
Cw_m4_3 m4_3 vss 4f
Cw_m4_4 m4_4 vss 4f
Cw_m4_5 m4_5 vss 4f

* MUX LEVEL 4
Xtg4_0_n m5_0 sel4_b m4_0 vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u ; as wide as the PMOS
Xtg4_0_p m5_0 trim_sel4 m4_0 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u ; 15 um, as in the full tree
Xtg4_1_n m5_0 trim_sel4 m4_1 vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_1_p m5_0 sel4_b m4_1 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_2_n m5_1 sel4_b m4_2 vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_2_p m5_1 trim_sel4 m4_2 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_3_n m5_1 trim_sel4 m4_3 vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_3_p m5_1 sel4_b m4_3 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_4_n m5_2 sel4_b m4_4 vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_4_p m5_2 trim_sel4 m4_4 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_5_n m5_2 trim_sel4 m4_5 vss sg13_lv_nmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Xtg4_5_p m5_2 sel4_b m4_5 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
Cw_m5_0 m5_0 vss 6f ; wire estimate
Cw_m5_1 m5_1 vss 6f
Cw_m5_2 m5_2 vss 6f

* MUX LEVEL 5
* m5_2 keeps a gate of its own although no code above 95 is used, so m6_1 floats
* whenever trim_sel5 is high. Wired straight through, the open hi gate let the string
* leak onto a discharged vth in power-down and raised the off current by a third at fast_hot.
Xtg5_0_n m6_0 sel5_b m5_0 vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as wide as the PMOS
Xtg5_0_p m6_0 trim_sel5 m5_0 vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 20 um, as in the full tree
Xtg5_1_n m6_0 trim_sel5 m5_1 vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtg5_1_p m6_0 sel5_b m5_1 vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtg5_2_n m6_1 sel5_b m5_2 vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xtg5_2_p m6_1 trim_sel5 m5_2 vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Cw_m6_0 m6_0 vss 10f ; wire estimate
Cw_m6_1 m6_1 vss 10f

* MUX LEVEL 6
Xtg6_0_n vth lo m6_0 vss sg13_lv_nmos w=28u l=0.13u as=9.52p ad=9.52p ps=56.68u pd=56.68u ; as wide as the PMOS
Xtg6_0_p vth lo_b m6_0 vdd sg13_lv_pmos w=28u l=0.13u as=9.52p ad=9.52p ps=56.68u pd=56.68u ; 28 um, as in the full tree
Xtg6_1_n vth hi m6_1 vss sg13_lv_nmos w=28u l=0.13u as=9.52p ad=9.52p ps=56.68u pd=56.68u
Xtg6_1_p vth hi_b m6_1 vdd sg13_lv_pmos w=28u l=0.13u as=9.52p ad=9.52p ps=56.68u pd=56.68u

* HOLD CAPACITOR
Xhold vth vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, the largest that lets the lowest tap settle from either rail at slow_cold
Cw_vth vth vss 10f ; wire estimate, to the comparator

.ends ref_string
