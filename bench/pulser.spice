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
* The return switch grounds la from the end of the charge until dump rises, over the transfer and the
* hold. It opens with dump, so the inductor's leftover backward current returns to the battery through
* the charge switch's body diode with about vbat + 1.4 V across the inductor, and every frame starts with
* the inductor at rest. It closes again once the drain is over. The transducer is shorted through the charge as well as the dump, so its motional
* branch decays into the short and tx is released as the transfer begins.
* Both the charge and the dump commands go through a kit buffer, which is the gate-driver input load.
.subckt pulser_core bat lx tx chg dump vdd gnd
xdrv_chg chg_g chg vdd gnd sg13g2_buf_4
xdrv_dump dump_g dump vdd gnd sg13g2_buf_4
xschg bat la chg_g gnd switch ron=1
xsret la gnd ret_g gnd switch ron=1
dchg la bat dbody  $ charge switch's body diode
dret gnd la dbody  $ return switch's body diode
xslow lx gnd chg_g gnd switch ron=1
dlow gnd lx dbody
dhigh lx tx dhv
xsdump tx gnd tx_g gnd switch ron=20
* The inductor is dumped through 200 ohm, not 1 ohm: in the 1 ohm loop its leftover current decayed
* with 1.5 us and moved the next frame by 0.9 V.
xslx lx gnd dump_g gnd switch ron=200
clx lx gnd 20p
* Wiring and gate-drain overlap of the low-voltage charge and return switches. With the two body
* junctions (5 pF each at zero bias) la holds about 12 pF at the battery voltage, which sets how fast it
* rises when its current stops.
cla la gnd 5p
lind la lx_r {lind}
rind lx_r lx {rind}
* Gate drivers: return = not (chg or the drain window), transducer short = chg or dump
* The drain window opens with dump and closes about 200 ns later (a 300 ns RC on dump), when the drain
* has long ended, so that la is grounded again and the idle tank is overdamped. Left floating through a
* long dump, la rang with the inductor at Q of about 5, and the solver stopped on its body diodes in the
* settle frame.
rwindow dump_g dump_late 100k
cwindow dump_late gnd 3p
* The short also holds for about 40 ns after dump falls (a 60 ns RC on dump), so it overlaps the clock
* from the fall of dump to the rise of chg. Without the overlap the motional branch charged the floating
* C0 to 0.47 V before the charge.
rtx_delay dump_g dump_slow 20k
ctx_delay dump_slow gnd 3p
bret ret_g gnd v = (v(vdd) - v(chg_g)) * (v(vdd) - v(dump_g) * (v(vdd) - v(dump_late)) / v(vdd)) / v(vdd)
btx tx_g gnd v = v(vdd) - (v(vdd) - v(chg_g)) * (v(vdd) - v(dump_g)) * (v(vdd) - v(dump_slow)) / v(vdd) ** 2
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
