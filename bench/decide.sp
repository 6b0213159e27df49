Comparator decision time at 1 mV overdrive
.include ../cells/comparator.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* SUPPLY
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1

* INPUT NETWORKS
* Frames are 2 us apart as in calibration. The step source moves inp by 2/75 of its own step,
* so 37.5 mV there is 1 mV at inp: -1 mV, then +1 mV, then -1 mV.
Vbias bias 0 0.8
Vstep step 0 pwl(0 0 0.5u 0 0.51u -37.5m 2.5u -37.5m 2.51u 37.5m 4.5u 37.5m 4.51u -37.5m)
Ctop step inp 2p
Cbank inp 0 73p
Rbias bias inp 1g
Vref ref 0 0.8
Rstring ref inn 27k
Chold inn 0 4p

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

* ZERO DIFFERENCE AT REST
* Gate leakage through the 1 Gohm bias resistor shifts inp, so the bias source takes it out.
op
let error = v(inp) - v(inn)
let corrected = 0.8 - error
alter Vbias dc = $&corrected

* THREE FRAMES
save v(strobe) v(dec) v(valid) v(inp) v(inn)
tran 0.1n 6u 0 0.2n
let expected = vector(3) eq 1
let errors = 0
let worst = 0
let frame = 0
while frame < 3
  let tedge = 1u + frame*2u
  let tbefore = tedge - 1n
  let tsample = tedge + 60n
  let vp = 0
  let vn = 0
  let decision = -1
  let ready = -1
  meas tran vp find v(inp) at=$&tbefore
  meas tran vn find v(inn) at=$&tbefore
  meas tran decision find v(dec) at=$&tsample
  meas tran ready find v(valid) at=$&tsample
  let overdrive_mv = 1000*(vp - vn)
  echo "decide: frame $&frame input difference $&overdrive_mv mV"
  if decision < 0 or ready < 0
    let errors = errors + 1
  else
    if (decision > half) ne (expected[frame] > 0.5) or ready < half
      let errors = errors + 1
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
let dec_errors = errors
print dec_errors
if worst < 0
  echo "decide_ns failed: valid did not rise within 60 ns of a strobe"
else
  let decide_ns = 1e9*worst
  print decide_ns
end
.endc
.end
