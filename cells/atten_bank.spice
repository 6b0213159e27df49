.subckt atten_bank att sel15 sel20 sel25 sel30 att_rst vdd vss

* BASE GROUP
* 45 units rather than 46: pad, comparator input and switch junctions make up the missing half unit.
xbase att vss cap_cmim w=18.2u l=18.2u m=45

* LEVEL GROUPS
* 25 units each, 12.5 pF, so that each level adds Ctop*5V/0.8V. The bottom plate sits on the switch side.
xg15 att bot15 cap_cmim w=18.2u l=18.2u m=25
xg20 att bot20 cap_cmim w=18.2u l=18.2u m=25
xg25 att bot25 cap_cmim w=18.2u l=18.2u m=25
xg30 att bot30 cap_cmim w=18.2u l=18.2u m=25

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

* WIRE ESTIMATES
cw_att att vss 40f
cw15 bot15 vss 5f
cw20 bot20 vss 5f
cw25 bot25 vss 5f
cw30 bot30 vss 5f

.ends atten_bank
