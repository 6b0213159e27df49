.param lind=10u
.param c0=470p
.param ctop=2p
.param rind=4.86  $ Q of 30 at the 2.32 MHz transfer frequency

* BATTERY
.subckt battery bat gnd
vcell cell gnd {vbat}
rcell cell bat 0.1
.ends battery

* PULSER CORE
* The inductor's supply end is a changeover: battery during the charge, ground during the transfer.
* Both the charge and the dump commands go through a kit buffer, which is the gate-driver input load.
.subckt pulser_core bat lx tx chg dump vdd gnd
xdrv_chg chg_g chg vdd gnd sg13g2_buf_4
xdrv_dump dump_g dump vdd gnd sg13g2_buf_4
xschg bat la chg_g gnd switch ron=1
xsret la gnd ret_g gnd switch ron=1
xslow lx gnd chg_g gnd switch ron=1
dlow gnd lx dbody
dhigh lx tx dhv
xsdump tx gnd dump_g gnd switch ron=20
* The inductor is dumped through 200 ohm, not 1 ohm: in the 1 ohm loop its leftover current decayed
* with 1.5 us and moved the next frame by 0.9 V.
xslx lx gnd dump_g gnd switch ron=200
clx lx gnd 20p
* The switches' junctions on la. With no capacitance there, the solver stopped in the low-side body
* diode as the logic left reset at slow_cold.
cla la gnd 20p
lind la lx_r {lind}
rind lx_r lx {rind}
bret ret_g gnd v = v(vdd) - v(chg_g)
.model dhv d is=1e-12 n=1.6 rs=0.2 cjo=2p bv=100
.model dbody d is=1e-14 n=1 rs=0.1 cjo=5p
.ends pulser_core

* Switch with a smooth logistic turn-on around 0.6 V. The exponent is clipped, because an overflow
* during Newton steps left the operating point singular at slow_cold.
.subckt switch a b ctrl gnd ron=1
bswitch a b i = v(a, b) * (1e-9 + 1 / (ron * (1 + exp(min(40, max(-40, (0.6 - v(ctrl, gnd)) / 0.03))))))
.ends switch

* TRANSDUCER
* Butterworth-Van Dyke element, backed and loaded by tissue: 2.5 MHz, motional Q of 2.
.subckt transducer tx gnd
cc0 tx gnd {c0}
rm tx m1 1.2k
lm m1 m2 160u
cm m2 gnd 25p
.ends transducer

* TOP CAPACITOR AND PAD
.subckt top_cap tx att gnd
ctop tx att {ctop}
cpad att gnd 0.5p
.ends top_cap
