Comparator input-referred offset, one mismatch sample
.include ../cells/comparator.spice

.param vdd=1.2
.param vcm=0.8
.param period=40n
.option method=gear reltol=1e-4

* SUPPLY
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* INPUT NETWORKS
* The ramp reaches inp through the 2 pF top capacitor, so 1.5 V at ramp moves inp by 40 mV.
Vcm cm 0 {vcm}
Vramp ramp 0 pwl(0 0 200n -0.75 {200n+400*period} 0.75)
Ctop ramp inp 2p
Cbank inp 0 73p
Rbias cm inp 1g

* STROBE AND LOADS
Vclock clock 0 pulse(0 {vdd} {300n-0.1n} 200p 200p {period/2-0.2n} {period})
Xstrobe strobe clock vdd 0 sg13g2_buf_1
Xdut inp inn strobe dec valid vdd 0 comparator
Xdecload decbuf dec vdd 0 sg13g2_buf_1
Xvalidload validbuf valid vdd 0 sg13g2_buf_1

* REFERENCE OUTPUT AT TAP 52
* Two sections fitted to the small-signal impedance at vth of the ref_string schematic at tap 52 (tt,
* vref 1.0 V behind 100 ohm) from 100 kHz to 10 GHz, within 8%: 12.6 kohm in all, 3.4 kohm of it in
* the mux tree. One 12.6 kohm resistor on the hold capacitor missed the schematic's offset by up to
* 0.33 mV, because it leaves out 1.9 pF of tree and tap junctions; these sections miss it by 0.13 mV.
* Kit devices draw their mismatch in deck order, so these come after the comparator and its loads,
* and a seed gives the comparator the same draw whatever drives inn.
Xrstring cm tree 0 rppd w=0.5u l=17.6u     $ 9.1 kohm, the string's part
Xtree tree 0 cap_cmim w=35.9u l=35.9u      $ 1.94 pF, junctions of the tree and the taps
Xrmux tree inn 0 rppd w=0.5u l=6.5u        $ 3.4 kohm, the mux tree's part
Xhold inn 0 cap_cmim w=31.6u l=31.6u       $ 1.5 pF, the hold capacitor
Xnear inn 0 cap_cmim w=12.1u l=12.1u       $ 0.22 pF, last-level junctions and wire at vth

.csparam period={period}
.csparam half={vdd/2}

.control
set num_threads=1
save v(inp) v(inn) v(dec)
let tstop = 300n + 400*period
tran 0.1n $&tstop 0 0.2n
echo "offset: figures from the comparator netlist that the run supplies (extracted when drawn)"

* FIRST STROBE THAT RETURNS ONE
let tflip = -1
meas tran tflip when v(dec)=$&half rise=1 td=350n
if tflip < 0
  echo "offset_mv failed: dec never rose during the ramp"
else
  let k = floor((tflip - 300n)/period)
  let tstrobe = 300n + k*period
  let tread = tstrobe - 0.5n
  let diff = v(inp) - v(inn)
  let vdiff = 1
  meas tran vdiff find diff at=$&tread
  if vdiff > 0.5
    echo "offset_mv failed: input difference not read"
  else
    let offset_mv = 1000*vdiff
    print offset_mv
  end
end
.endc
.end
