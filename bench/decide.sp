Comparator decisions and decision time at 1 mV overdrive about the trip point
.include ../cells/comparator.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* SUPPLY
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* INPUT NETWORKS
* Frames are 2 us apart as in calibration. The step source moves inp by 2/75 of its own step,
* so 37.5 mV there is 1 mV at inp: -1 mV, then +1 mV, then -1 mV about the bias.
Vbias bias 0 0.8
Vstep step 0 pwl(0 0 0.5u 0 0.51u -37.5m 2.5u -37.5m 2.51u 37.5m 4.5u 37.5m 4.51u -37.5m)
Ctop step inp 2p
Cbank inp 0 73p
Rbias bias inp 1g
Vref ref 0 0.8

* REFERENCE OUTPUT AT TAP 52
* Two sections fitted to the small-signal impedance at vth of the ref_string schematic at tap 52 (tt,
* vref 1.0 V behind 100 ohm) from 100 kHz to 10 GHz, within 8%: 12.6 kohm in all, 3.4 kohm of it in
* the mux tree. One 12.6 kohm resistor on the hold capacitor missed the schematic's offset by up to
* 0.33 mV, because it leaves out 1.9 pF of tree and tap junctions; these sections miss it by 0.13 mV.
Xrstring ref tree 0 rppd w=0.5u l=17.6u    $ 9.1 kohm, the string's part
Xtree tree 0 cap_cmim w=35.9u l=35.9u      $ 1.94 pF, junctions of the tree and the taps
Xrmux tree inn 0 rppd w=0.5u l=6.5u        $ 3.4 kohm, the mux tree's part
Xhold inn 0 cap_cmim w=31.6u l=31.6u       $ 1.5 pF, the hold capacitor
Xnear inn 0 cap_cmim w=12.1u l=12.1u       $ 0.22 pF, last-level junctions and wire at vth

* STROBE AND LOADS
Vclock clock 0 pulse(0 {vdd} 1u 200p 200p 80n 2u)
Xstrobe strobe clock vdd 0 sg13g2_buf_1
Xdut inp inn strobe dec valid vdd 0 comparator
Xdecload decbuf dec vdd 0 sg13g2_buf_1
Xvalidload validbuf valid vdd 0 sg13g2_buf_1

.csparam half={vdd/2}

.control
set num_threads=1
echo "decide: figures from the comparator netlist that the run supplies (extracted when drawn)"
save v(strobe) v(dec) v(valid) v(inp) v(inn)

* TRIP POINT
* Each trial runs from rest to the first frame's read, with that frame's -1 mV already on inp, and
* reads the difference across the inputs 1 ns before the strobe. A trial counts as above when dec is
* high or valid is low, as the logic judges it. Both ends are tried first, then 11 halvings leave a
* bracket of 16 uV. A failed meas keeps its old value, so each starts at a sentinel. State that
* later plots read is made here, before the first analysis.
let bad = -1e30
let trip = bad
let bias = bad
let errors = 3
let worst = -1
let low = 0.784
let high = 0.816
let low_diff = bad
let high_diff = bad
let ends = 0
let broken = 0
let step = 0
let trial = 0
while step < 13
  if step = 0
    let trial = low
  end
  if step = 1
    let trial = high
  end
  if step > 1
    let trial = (low + high)/2
  end
  alter Vbias dc = $&trial
  tran 0.1n 1.06u 0 0.2n
  let dec_now = bad
  let valid_now = bad
  let diff_now = bad
  let diff = v(inp) - v(inn)
  meas tran dec_now find v(dec) at=1.06u
  meas tran valid_now find v(valid) at=1.06u
  meas tran diff_now find diff at=0.999u
  if dec_now < -1e29 or valid_now < -1e29 or diff_now < -1e29
    let broken = broken + 1
  end
  let above = 0
  if dec_now > half or valid_now < half
    let above = 1
  end
  if step = 0 and above = 0
    let low_diff = diff_now
    let ends = ends + 1
  end
  if step = 1 and above = 1
    let high_diff = diff_now
    let ends = ends + 1
  end
  if step > 1
    if above = 1
      let high = trial
      let high_diff = diff_now
    else
      let low = trial
      let low_diff = diff_now
    end
  end
  let step = step + 1
end

* THREE FRAMES
* The bias is set 1 mV below the trip, so the frames sit at -1, +1 and -1 mV about it. Every frame
* counts as wrong until its decision is right and valid, and its overdrive within 0.1 mV of its aim.
if broken > 0 or ends < 2
  echo "decide: trip point not found within the bias span, so no frame is judged"
else
  let trip = (low_diff + high_diff)/2
  let trip_mv = 1000*trip
  print trip_mv
  let bias = (low + high)/2 - 1m
  alter Vbias dc = $&bias
  tran 0.1n 6u 0 0.2n
  let aim = 2*(vector(3) eq 1) - 1
  let worst = 0
  let frame = 0
  while frame < 3
    let tedge = 1u + frame*2u
    let tbefore = tedge - 1n
    let tsample = tedge + 60n
    let vp = bad
    let vn = bad
    let decision = bad
    let ready = bad
    meas tran vp find v(inp) at=$&tbefore
    meas tran vn find v(inn) at=$&tbefore
    meas tran decision find v(dec) at=$&tsample
    meas tran ready find v(valid) at=$&tsample
    if vp < -1e29 or vn < -1e29 or decision < -1e29 or ready < -1e29
      echo "decide: frame $&frame not measured"
    else
      let overdrive_mv = 1000*(vp - vn - trip)
      echo "decide: frame $&frame overdrive $&overdrive_mv mV about the trip point"
      if abs(overdrive_mv - aim[frame]) <= 0.1 and ready > half and (decision > half) eq (aim[frame] > 0)
        let errors = errors - 1
      end
    end
    if frame > 0
      let tstrobe = -1
      let tvalid = -1
      meas tran tstrobe when v(strobe)=$&half rise=1 td=$&tbefore
      meas tran tvalid when v(valid)=$&half rise=1 td=$&tbefore
      if tstrobe < 0 or tvalid < 0 or tvalid > tsample
        let worst = -1
      else
        if worst >= 0
          let delay = tvalid - tstrobe
          if delay > worst
            let worst = delay
          end
        end
      end
    end
    let frame = frame + 1
  end
end
let wrong_decisions = errors
print wrong_decisions
if worst < 0
  echo "decide_ns failed: no rise of valid within 60 ns of a strobe was measured"
else
  let decide_ns = 1e9*worst
  print decide_ns
end
.endc
.end
