Design notes
============

These are the failures we met while bringing up the first cut of the whole circuit, each with its
cause and its fix. Figures name the run that showed them. Hand runs used ``scripts/*.py`` outside the
sign-off tool, which build a typical-corner header of their own (``build/run/NAME``).

Pulser carried charge from one frame to the next
------------------------------------------------

The first ``calibrate`` hand run at tt ended the 30 V search on code 189, whose eighth frame held
30.008 V. The ninth pulse fired the same code 2 us later and held 30.141 V, and the code fired alone
held 0.993 V more than the ninth pulse.

- Cause: the bench core dumped the inductor through its 1 ohm low-side switch. The loop of inductor,
  changeover and switch has L/R = 1.46 us, so the current left by the ringing after the transfer was
  still flowing when the next charge began.
- Fix: the inductor is dumped through 200 ohm. A hand run of the core alone (two 880 ns charges 2 us
  apart) now differs by 1.7 mV between the pulses, against 0.94 V before. A hand run of ``calibrate``
  at tt then read ``alone_minus_ninth_v`` = -0.0010 V, and the CI run in the README +0.0015 V.

Whole-circuit simulation was too slow to run in CI
--------------------------------------------------

The first trim run (1.3 us of the whole circuit) took 4416 time steps and about 2.5 minutes.

- Cause: the 50 MHz clock came from an ngspice source with 200 ps edges through a kit buffer, and
  every edge cost about 30 steps, although the clock reaches nothing but the search logic.
- Fix: the clock is made inside the logic simulator. The same run took 624 steps and 18 s.
- The reference string remains the largest cost: its 434 transistors take about 85% of each step
  (a 0.2 us run took 41 s with the string and 7 s with a three-element stand-in, measured only to
  find the cost and never used for a figure).

The logic counted an extra clock
--------------------------------

In a ``wakeup`` hand run the second operating pulse strobed 880 ns after ``ref_en`` instead of 900 ns,
while the same sequence in Icarus alone gave 900 ns.

- Cause: when ngspice rejected a time step after Icarus had taken a clock edge from it, the edge was
  handed to Icarus again. The same hazard hit ``rst_n``: a second reset edge undid the stored codes.
- Fix: clock and reset are made inside Icarus (``bench/cosim_top.sv``). The remaining inputs are
  sampled on clock edges only, so a repeated edge on them changes nothing. d_cosim still reports
  "time reversal" for rejected steps (between 0 and 129 a run), and every bench checks the codes it
  reads from the waveforms against the decisions.

The logic never ran in a folder with capitals
---------------------------------------------

A copy of the project in ``/tmp/tmp.cDZgeW2Q9M`` gave all logic outputs at 0 and no strobe.

- Cause: ngspice lowers the case of ``sim_args``, so Icarus was handed a path that does not exist
  and d_cosim ran with no logic behind it.
- Fix: the logic image is named from the run folder (``./preset.vvp``), and the deck builder refuses
  any other name. A bench whose logic does not run finds no strobe and fails.

Default tolerance stopped on a time step
----------------------------------------

With ``reltol=1e-3`` a ``wakeup`` run stopped at 1.22 us with "timestep too small", as ``ref_en`` rose
during the charge. The same deck ran with ``reltol=1e-4``, the tolerance of the block benches, and
every whole-circuit run now keeps it.

A glitch on ``ref_en`` from the bench wrapper
---------------------------------------------

The first ``wakeup`` run found three rising edges of ``ref_en`` for two requests. The wrapper that
loads the stored codes wrote them one clock after reset, when the logic had already started its
search and raised ``ref_en``. It now writes them between reset release and the first clock.

Hold capacitor of the reference
-------------------------------

A 2.5 pF hold capacitor let tap 0 settle from a rail only after 1.3 us at slow_cold, because the mux
gates add several pF of their own. It is 1.5 pF, and the slowest tap (0, from 1.0 V) settles in
789 ns at slow_cold (``bench/ref_taps.sp`` hand runs).

Operating point of the whole circuit at slow_cold
-------------------------------------------------

The 30 V search at slow_cold stopped before it began: "Transient op failed, timestep too small", after
gmin and source stepping had failed too.

- Cause: nodes of the reference mux that only leakage holds at 0 C, and logic outputs that read as
  undefined before the logic's first event. The bench switch of the pulser also overflowed its
  exponent during Newton steps.
- Fix: undefined logic outputs are driven to 0 V, the bench switch clips its exponent, and the
  whole-circuit runs put a 100 Gohm shunt on every node. A 1 Tohm shunt still failed the trim search at
  27 C on ss models, and 10 Gohm would add about 0.1 uA to the idle current.

Comparator kickback set a systematic offset
-------------------------------------------

With the threshold on its hold capacitor and att on tens of pF, the input pair pulled vth about 19
times further than att while it integrated. That read as -1.5 to -2.5 mV of systematic offset, outside
the 1 mV that defines a valid comparison.

- Fix: two 9.3 fF cmim from the strobe to the inputs return about the same charge on the strobe edge.
  The trip point in 2 us frames is now +0.14 mV at tt, +0.44 mV at slow_cold and -0.44 mV at
  fast_hot (hand trip-point scans).

Comparator input pair at 0.99 V common mode
-------------------------------------------

- A cascode on the input pair put the pair in triode at 0.99 V common mode on a 1.08 V supply, and the
  gain collapsed. It was removed.
- A wide pair in weak inversion let the first-stage nodes merge into the tail before the latch fired at
  0.99 V and slow_cold, and one mismatch sample tripped beyond 20 mV. The pair is now 6/2.67 um.
- At 0.99 V and slow_cold one sample still reads -6.3 mV against -3.6 mV at 0.8 V and tt. No row
  covers that common mode, and the model must take it into account where the trim places vth high.

Offset bench resolution
-----------------------

A maximum step of 0.5 ns moved the trip point of ``bench/offset.sp`` by four of its 0.1 mV steps. The
bench keeps 0.2 ns. Its strobes come every 40 ns, so only the spread of its samples stands for the
2 us frames, not their mean.

Fine taps at the corners
------------------------

``signoff sim signoff/ampcal.toml delay_taps`` (all corners, 0 and 70 C) shows the plain inverter line
spread wider than the 7 ns step of the error budget. At slow_cold tap 3 lies 2.7 ns (0 C) and 6.3 ns
(70 C) beyond the next coarse code, so the code-to-time map is not monotonic there, and at fast_hot the
gap from tap 3 to the next coarse code is 9.6 ns. The typical corner gives steps of 4.8 to 5.9 ns. The
``calibrate`` hand runs still met the 30 V row at all three corners, and the stretch row ``fine_step``
prints the figure in every sign-off run. Stages whose current follows the reference string are the
planned fix, with the corners work.

Reset during a charge
---------------------

``make reset-run`` (``scripts/reset_run.py``, tt, hand header) takes the failing case of the plan's
review: 4.2 V battery, inductor and C0 at -20%, and a 50 ns reset at 700 ns, inside the first 30 V
charge. ``dump`` rose 0.50 ns after the reset, att stayed above -0.094 V (the review's case reached
-0.95 V), and the restarted search judged code 128 above (41.3 V), then 64 and 96 below.

The transducer still held 2.46 V when the restarted frame released ``dump``, because a 50 ns reset
leaves the motional branch ringing and the first frame after it dumps for only four clocks. The first
restarted frame therefore starts from that residue. This is not fixed yet and stands in
``signoff/pending`` (``reset_restart_residual``). Holding ``dump`` for one whole frame after a reset is
the obvious cure.
