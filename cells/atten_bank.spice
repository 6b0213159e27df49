.subckt atten_bank att sel15 sel20 sel25 sel30 att_rst vdd vss

* BASE GROUP
* 41 units. An unselected group's bottom plate floats, and its wiring (0.4 to 0.6 pF to ground in the
* extraction) still loads att through the group, most at 10 V with four groups off. Four units move
* from the base to the upper groups, sized on the extracted capacitances of the drawn bank.
* Every unit is its own instance, so each draws its own mismatch.
xbase01 att vss cap_cmim w=18.2u l=18.2u
xbase02 att vss cap_cmim w=18.2u l=18.2u
xbase03 att vss cap_cmim w=18.2u l=18.2u
xbase04 att vss cap_cmim w=18.2u l=18.2u
xbase05 att vss cap_cmim w=18.2u l=18.2u
xbase06 att vss cap_cmim w=18.2u l=18.2u
xbase07 att vss cap_cmim w=18.2u l=18.2u
xbase08 att vss cap_cmim w=18.2u l=18.2u
xbase09 att vss cap_cmim w=18.2u l=18.2u
xbase10 att vss cap_cmim w=18.2u l=18.2u
xbase11 att vss cap_cmim w=18.2u l=18.2u
xbase12 att vss cap_cmim w=18.2u l=18.2u
xbase13 att vss cap_cmim w=18.2u l=18.2u
xbase14 att vss cap_cmim w=18.2u l=18.2u
xbase15 att vss cap_cmim w=18.2u l=18.2u
xbase16 att vss cap_cmim w=18.2u l=18.2u
xbase17 att vss cap_cmim w=18.2u l=18.2u
xbase18 att vss cap_cmim w=18.2u l=18.2u
xbase19 att vss cap_cmim w=18.2u l=18.2u
xbase20 att vss cap_cmim w=18.2u l=18.2u
xbase21 att vss cap_cmim w=18.2u l=18.2u
xbase22 att vss cap_cmim w=18.2u l=18.2u
xbase23 att vss cap_cmim w=18.2u l=18.2u
xbase24 att vss cap_cmim w=18.2u l=18.2u
xbase25 att vss cap_cmim w=18.2u l=18.2u
xbase26 att vss cap_cmim w=18.2u l=18.2u
xbase27 att vss cap_cmim w=18.2u l=18.2u
xbase28 att vss cap_cmim w=18.2u l=18.2u
xbase29 att vss cap_cmim w=18.2u l=18.2u
xbase30 att vss cap_cmim w=18.2u l=18.2u
xbase31 att vss cap_cmim w=18.2u l=18.2u
xbase32 att vss cap_cmim w=18.2u l=18.2u
xbase33 att vss cap_cmim w=18.2u l=18.2u
xbase34 att vss cap_cmim w=18.2u l=18.2u
xbase35 att vss cap_cmim w=18.2u l=18.2u
xbase36 att vss cap_cmim w=18.2u l=18.2u
xbase37 att vss cap_cmim w=18.2u l=18.2u
xbase38 att vss cap_cmim w=18.2u l=18.2u
xbase39 att vss cap_cmim w=18.2u l=18.2u
xbase40 att vss cap_cmim w=18.2u l=18.2u
xbase41 att vss cap_cmim w=18.2u l=18.2u

* LEVEL GROUPS
* 25, 26, 26 and 27 units, so that each level adds Ctop*5V/0.8V less the load of the groups still off.
* The bottom plate sits on the switch side.
xg15_01 att bot15 cap_cmim w=18.2u l=18.2u
xg15_02 att bot15 cap_cmim w=18.2u l=18.2u
xg15_03 att bot15 cap_cmim w=18.2u l=18.2u
xg15_04 att bot15 cap_cmim w=18.2u l=18.2u
xg15_05 att bot15 cap_cmim w=18.2u l=18.2u
xg15_06 att bot15 cap_cmim w=18.2u l=18.2u
xg15_07 att bot15 cap_cmim w=18.2u l=18.2u
xg15_08 att bot15 cap_cmim w=18.2u l=18.2u
xg15_09 att bot15 cap_cmim w=18.2u l=18.2u
xg15_10 att bot15 cap_cmim w=18.2u l=18.2u
xg15_11 att bot15 cap_cmim w=18.2u l=18.2u
xg15_12 att bot15 cap_cmim w=18.2u l=18.2u
xg15_13 att bot15 cap_cmim w=18.2u l=18.2u
xg15_14 att bot15 cap_cmim w=18.2u l=18.2u
xg15_15 att bot15 cap_cmim w=18.2u l=18.2u
xg15_16 att bot15 cap_cmim w=18.2u l=18.2u
xg15_17 att bot15 cap_cmim w=18.2u l=18.2u
xg15_18 att bot15 cap_cmim w=18.2u l=18.2u
xg15_19 att bot15 cap_cmim w=18.2u l=18.2u
xg15_20 att bot15 cap_cmim w=18.2u l=18.2u
xg15_21 att bot15 cap_cmim w=18.2u l=18.2u
xg15_22 att bot15 cap_cmim w=18.2u l=18.2u
xg15_23 att bot15 cap_cmim w=18.2u l=18.2u
xg15_24 att bot15 cap_cmim w=18.2u l=18.2u
xg15_25 att bot15 cap_cmim w=18.2u l=18.2u

xg20_01 att bot20 cap_cmim w=18.2u l=18.2u
xg20_02 att bot20 cap_cmim w=18.2u l=18.2u
xg20_03 att bot20 cap_cmim w=18.2u l=18.2u
xg20_04 att bot20 cap_cmim w=18.2u l=18.2u
xg20_05 att bot20 cap_cmim w=18.2u l=18.2u
xg20_06 att bot20 cap_cmim w=18.2u l=18.2u
xg20_07 att bot20 cap_cmim w=18.2u l=18.2u
xg20_08 att bot20 cap_cmim w=18.2u l=18.2u
xg20_09 att bot20 cap_cmim w=18.2u l=18.2u
xg20_10 att bot20 cap_cmim w=18.2u l=18.2u
xg20_11 att bot20 cap_cmim w=18.2u l=18.2u
xg20_12 att bot20 cap_cmim w=18.2u l=18.2u
xg20_13 att bot20 cap_cmim w=18.2u l=18.2u
xg20_14 att bot20 cap_cmim w=18.2u l=18.2u
xg20_15 att bot20 cap_cmim w=18.2u l=18.2u
xg20_16 att bot20 cap_cmim w=18.2u l=18.2u
xg20_17 att bot20 cap_cmim w=18.2u l=18.2u
xg20_18 att bot20 cap_cmim w=18.2u l=18.2u
xg20_19 att bot20 cap_cmim w=18.2u l=18.2u
xg20_20 att bot20 cap_cmim w=18.2u l=18.2u
xg20_21 att bot20 cap_cmim w=18.2u l=18.2u
xg20_22 att bot20 cap_cmim w=18.2u l=18.2u
xg20_23 att bot20 cap_cmim w=18.2u l=18.2u
xg20_24 att bot20 cap_cmim w=18.2u l=18.2u
xg20_25 att bot20 cap_cmim w=18.2u l=18.2u
xg20_26 att bot20 cap_cmim w=18.2u l=18.2u

xg25_01 att bot25 cap_cmim w=18.2u l=18.2u
xg25_02 att bot25 cap_cmim w=18.2u l=18.2u
xg25_03 att bot25 cap_cmim w=18.2u l=18.2u
xg25_04 att bot25 cap_cmim w=18.2u l=18.2u
xg25_05 att bot25 cap_cmim w=18.2u l=18.2u
xg25_06 att bot25 cap_cmim w=18.2u l=18.2u
xg25_07 att bot25 cap_cmim w=18.2u l=18.2u
xg25_08 att bot25 cap_cmim w=18.2u l=18.2u
xg25_09 att bot25 cap_cmim w=18.2u l=18.2u
xg25_10 att bot25 cap_cmim w=18.2u l=18.2u
xg25_11 att bot25 cap_cmim w=18.2u l=18.2u
xg25_12 att bot25 cap_cmim w=18.2u l=18.2u
xg25_13 att bot25 cap_cmim w=18.2u l=18.2u
xg25_14 att bot25 cap_cmim w=18.2u l=18.2u
xg25_15 att bot25 cap_cmim w=18.2u l=18.2u
xg25_16 att bot25 cap_cmim w=18.2u l=18.2u
xg25_17 att bot25 cap_cmim w=18.2u l=18.2u
xg25_18 att bot25 cap_cmim w=18.2u l=18.2u
xg25_19 att bot25 cap_cmim w=18.2u l=18.2u
xg25_20 att bot25 cap_cmim w=18.2u l=18.2u
xg25_21 att bot25 cap_cmim w=18.2u l=18.2u
xg25_22 att bot25 cap_cmim w=18.2u l=18.2u
xg25_23 att bot25 cap_cmim w=18.2u l=18.2u
xg25_24 att bot25 cap_cmim w=18.2u l=18.2u
xg25_25 att bot25 cap_cmim w=18.2u l=18.2u
xg25_26 att bot25 cap_cmim w=18.2u l=18.2u

xg30_01 att bot30 cap_cmim w=18.2u l=18.2u
xg30_02 att bot30 cap_cmim w=18.2u l=18.2u
xg30_03 att bot30 cap_cmim w=18.2u l=18.2u
xg30_04 att bot30 cap_cmim w=18.2u l=18.2u
xg30_05 att bot30 cap_cmim w=18.2u l=18.2u
xg30_06 att bot30 cap_cmim w=18.2u l=18.2u
xg30_07 att bot30 cap_cmim w=18.2u l=18.2u
xg30_08 att bot30 cap_cmim w=18.2u l=18.2u
xg30_09 att bot30 cap_cmim w=18.2u l=18.2u
xg30_10 att bot30 cap_cmim w=18.2u l=18.2u
xg30_11 att bot30 cap_cmim w=18.2u l=18.2u
xg30_12 att bot30 cap_cmim w=18.2u l=18.2u
xg30_13 att bot30 cap_cmim w=18.2u l=18.2u
xg30_14 att bot30 cap_cmim w=18.2u l=18.2u
xg30_15 att bot30 cap_cmim w=18.2u l=18.2u
xg30_16 att bot30 cap_cmim w=18.2u l=18.2u
xg30_17 att bot30 cap_cmim w=18.2u l=18.2u
xg30_18 att bot30 cap_cmim w=18.2u l=18.2u
xg30_19 att bot30 cap_cmim w=18.2u l=18.2u
xg30_20 att bot30 cap_cmim w=18.2u l=18.2u
xg30_21 att bot30 cap_cmim w=18.2u l=18.2u
xg30_22 att bot30 cap_cmim w=18.2u l=18.2u
xg30_23 att bot30 cap_cmim w=18.2u l=18.2u
xg30_24 att bot30 cap_cmim w=18.2u l=18.2u
xg30_25 att bot30 cap_cmim w=18.2u l=18.2u
xg30_26 att bot30 cap_cmim w=18.2u l=18.2u
xg30_27 att bot30 cap_cmim w=18.2u l=18.2u

* DUMMY UNITS
* 54 in the ring around the array and 5 spare places inside it, each with both plates on vss.
xdummy01 vss vss cap_cmim w=18.2u l=18.2u
xdummy02 vss vss cap_cmim w=18.2u l=18.2u
xdummy03 vss vss cap_cmim w=18.2u l=18.2u
xdummy04 vss vss cap_cmim w=18.2u l=18.2u
xdummy05 vss vss cap_cmim w=18.2u l=18.2u
xdummy06 vss vss cap_cmim w=18.2u l=18.2u
xdummy07 vss vss cap_cmim w=18.2u l=18.2u
xdummy08 vss vss cap_cmim w=18.2u l=18.2u
xdummy09 vss vss cap_cmim w=18.2u l=18.2u
xdummy10 vss vss cap_cmim w=18.2u l=18.2u
xdummy11 vss vss cap_cmim w=18.2u l=18.2u
xdummy12 vss vss cap_cmim w=18.2u l=18.2u
xdummy13 vss vss cap_cmim w=18.2u l=18.2u
xdummy14 vss vss cap_cmim w=18.2u l=18.2u
xdummy15 vss vss cap_cmim w=18.2u l=18.2u
xdummy16 vss vss cap_cmim w=18.2u l=18.2u
xdummy17 vss vss cap_cmim w=18.2u l=18.2u
xdummy18 vss vss cap_cmim w=18.2u l=18.2u
xdummy19 vss vss cap_cmim w=18.2u l=18.2u
xdummy20 vss vss cap_cmim w=18.2u l=18.2u
xdummy21 vss vss cap_cmim w=18.2u l=18.2u
xdummy22 vss vss cap_cmim w=18.2u l=18.2u
xdummy23 vss vss cap_cmim w=18.2u l=18.2u
xdummy24 vss vss cap_cmim w=18.2u l=18.2u
xdummy25 vss vss cap_cmim w=18.2u l=18.2u
xdummy26 vss vss cap_cmim w=18.2u l=18.2u
xdummy27 vss vss cap_cmim w=18.2u l=18.2u
xdummy28 vss vss cap_cmim w=18.2u l=18.2u
xdummy29 vss vss cap_cmim w=18.2u l=18.2u
xdummy30 vss vss cap_cmim w=18.2u l=18.2u
xdummy31 vss vss cap_cmim w=18.2u l=18.2u
xdummy32 vss vss cap_cmim w=18.2u l=18.2u
xdummy33 vss vss cap_cmim w=18.2u l=18.2u
xdummy34 vss vss cap_cmim w=18.2u l=18.2u
xdummy35 vss vss cap_cmim w=18.2u l=18.2u
xdummy36 vss vss cap_cmim w=18.2u l=18.2u
xdummy37 vss vss cap_cmim w=18.2u l=18.2u
xdummy38 vss vss cap_cmim w=18.2u l=18.2u
xdummy39 vss vss cap_cmim w=18.2u l=18.2u
xdummy40 vss vss cap_cmim w=18.2u l=18.2u
xdummy41 vss vss cap_cmim w=18.2u l=18.2u
xdummy42 vss vss cap_cmim w=18.2u l=18.2u
xdummy43 vss vss cap_cmim w=18.2u l=18.2u
xdummy44 vss vss cap_cmim w=18.2u l=18.2u
xdummy45 vss vss cap_cmim w=18.2u l=18.2u
xdummy46 vss vss cap_cmim w=18.2u l=18.2u
xdummy47 vss vss cap_cmim w=18.2u l=18.2u
xdummy48 vss vss cap_cmim w=18.2u l=18.2u
xdummy49 vss vss cap_cmim w=18.2u l=18.2u
xdummy50 vss vss cap_cmim w=18.2u l=18.2u
xdummy51 vss vss cap_cmim w=18.2u l=18.2u
xdummy52 vss vss cap_cmim w=18.2u l=18.2u
xdummy53 vss vss cap_cmim w=18.2u l=18.2u
xdummy54 vss vss cap_cmim w=18.2u l=18.2u
xdummy55 vss vss cap_cmim w=18.2u l=18.2u
xdummy56 vss vss cap_cmim w=18.2u l=18.2u
xdummy57 vss vss cap_cmim w=18.2u l=18.2u
xdummy58 vss vss cap_cmim w=18.2u l=18.2u
xdummy59 vss vss cap_cmim w=18.2u l=18.2u

* BOTTOM-PLATE SWITCHES
* 8 um keeps Ron near 100 ohm, so a group settles in about 1 ns while its junction stays under 10 fF.
xs15 bot15 sel15 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs20 bot20 sel20 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs25 bot25 sel25 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs30 bot30 sel30 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Unselected bottom plates are grounded during every reset, so each frame starts them with no charge.
xr15 bot15 att_rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr20 bot20 att_rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr25 bot25 att_rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr30 bot30 att_rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ATT RESET
* 10 um gives about 60 ohm, faster than the 9 ns dump of C0, so att dips little below ground at the dump.
xrst att att_rst vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vdd has no device here. The layout labels it on an n-well tie beside the att reset switch.
.ends atten_bank
