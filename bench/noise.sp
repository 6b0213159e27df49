Comparator input-referred noise, estimated from .noise
.include ../cells/comparator.spice

.param vdd=1.2
.option method=gear reltol=1e-4
.option sparse     $ KLU breaks .noise

* The comparator integrates the pair current on the DI nodes from the strobe until the latch fires.
* The input-referred density is taken at the start of that window, with the tail on and both DI nodes
* held at vdd by zero-volt sources, and weighted by sinc^2(pi f Tint), Tint being the time from the
* strobe to the latch firing at 1 mV in the transient of a second comparator.

* SUPPLY
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* INTEGRATION TIME AT 1 MV
* inn sees the reference's output at tap 52 as two sections fitted to the small-signal impedance at
* vth of the ref_string schematic (tt, vref 1.0 V behind 100 ohm, 100 kHz to 10 GHz, within 8%),
* as in the offset bench. The library of the drawn core holds no ref_string, so a deck shared with it
* can't instantiate the schematic.
Vbias bias 0 0.8
Vstep step 0 pwl(0 0 2n 0 3n 37.5m)
Ctop step inp 2p
Cbank inp 0 73p
Rbias bias inp 1g
Vref ref 0 0.8
Xrstring ref tree 0 rppd w=0.5u l=17.6u    $ 9.1 kohm, the string's part
Xtree tree 0 cap_cmim w=35.9u l=35.9u      $ 1.94 pF, junctions of the tree and the taps
Xrmux tree inn 0 rppd w=0.5u l=6.5u        $ 3.4 kohm, the mux tree's part
Xhold inn 0 cap_cmim w=31.6u l=31.6u       $ 1.5 pF, the hold capacitor
Xnear inn 0 cap_cmim w=12.1u l=12.1u       $ 0.22 pF, last-level junctions and wire at vth
Vclock clock 0 pulse(0 {vdd} 10n 200p 200p 80n 200n)
Xstrobe strobe clock vdd 0 sg13g2_buf_1
Xdut inp inn strobe dec valid vdd 0 comparator
Xdecload decbuf dec vdd 0 sg13g2_buf_1
Xvalidload validbuf valid vdd 0 sg13g2_buf_1

* NOISE AT THE START OF INTEGRATION
Vnoisein ninp 0 dc 0.8 ac 1
Vnoiseref ninn 0 0.8
Xnoisestrobe nstrobe vdd vdd 0 sg13g2_buf_1
Xnoise ninp ninn nstrobe ndec nvalid vdd 0 comparator
Vholdm vdd xnoise.dim 0
Vholdp vdd xnoise.dip 0
Hm idm 0 Vholdm 1
Hp idiff idm Vholdp -1

.csparam half={vdd/2}

.control
set num_threads=1
echo "noise: an estimate from .noise, on the comparator netlist that the run supplies (extracted when drawn)"
echo "noise: noise_uv is an estimate from .noise at the start of integration, not a transient noise analysis"

* INPUT-REFERRED DENSITY
* The noise analysis runs first because it fails to converge after the transient.
noise v(idiff) Vnoisein lin 20000 250k 5G
setplot noise1
let density = inoise_spectrum

* WINDOW LENGTH
* Gate leakage through the 1 Gohm bias resistor shifts inp, so the bias source takes it out.
op
let error = v(inp) - v(inn)
let corrected = 0.8 - error
alter Vbias dc = $&corrected
save v(strobe) v(xdut.outp) v(xdut.outn)
tran 0.02n 60n 0 0.1n
let tstrobe = -1
let tfire = -1
meas tran tstrobe when v(strobe)=$&half rise=1
let fired = v(xdut.outp) + v(xdut.outn)
meas tran tfire when fired=$&half rise=1
if tstrobe < 0 or tfire < 0
  echo "noise_uv failed: the latch did not fire at 1 mV"
else
  let tint_ns = 1e9*(tfire - tstrobe)
  print tint_ns
  set tint = "$&tint_ns"

* WEIGHTED INTEGRAL
  setplot noise1
  let x = pi*frequency*$tint*1e-9
  let weight = (sin(x)/x)^2
  let band = frequency[length(frequency)-1] - frequency[0]
  let noise_uv = 1e6*sqrt(mean(density^2*weight)*band)
  print noise_uv
end
.endc
.end
