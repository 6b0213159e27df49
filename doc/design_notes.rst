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

``signoff sim signoff/ampcal.toml delay_taps`` (all corners, 0 and 70 C) showed the plain inverter line
of the first cut spread wider than the 7 ns step of the error budget. At slow_cold tap 3 lay 2.7 ns
(0 C) and 6.3 ns (70 C) beyond the next coarse code, so the code-to-time map was not monotonic there,
and at fast_hot the gap from tap 3 to the next coarse code was 9.6 ns.

- Cause: an inverter's delay follows its drive, which moves with process, supply and temperature.
  Stages that track R·C alone would still spread 1.83:1 at the crossed corners (design review R11).
- Fix: the line is now current-starved stages whose sink and source currents come from
  (vdd - Vgs)/R branches on rppd, so the step follows R·C, with a 4-bit trim of the resistors that
  the settle frame finds against the clock (next note). The largest step is 5.09 to 5.39 ns at every
  locked corner at 0, 27 and 70 C and at nine crossed corners, and the own row ``fine_step`` now gates.

Delay line tied to the clock
----------------------------

The search compares four steps with one clock period: ``clk`` (the logic's strobe, one clock after
``stop``) passes a copy of the first cell, and a kit flop samples tap 4 with it. The trim ends on the
largest code whose line is still slower than the clock, so every step lands between 5.0 ns and one trim
step more. Figures are from the block benches ``delay_taps`` and ``delay_wake`` run by ``signoff sim``
on the schematic.

- Stages too slow at code 8. The first open-loop run gave 23.9 ns for four steps at code 8 with 26 fF
  of cmim a stage, so the search would have ended near code 11. The gate and junction capacitance on
  each stage node is about 15 fF, more than estimated. The cmim is now 20 fF.
- Trim range too short at the slow corners. With 13 fixed units, open-loop runs crossed 20 ns at code
  13.8 at slow_cold. The delay is not linear in R, because Vgs grows with the current and the switches
  add about 1 kohm, so codes 8 to 15 gave only 1.38:1. With ten fixed units of 7.8 kohm the search
  ends on codes 5 to 12 over every corner.
- Keepers and power-down leakage. With the node between switch and sink floating while disabled, the
  off current at fast_hot and 70 C was 87 nA. Keepers across the long current devices raised it to
  199 nA, because on these models the long devices leak more than the minimum-length switches. The
  keepers now sit across the switches, for 113 nA at fast_hot and 70 C and 4.9 nA at tt.
- Vectors lost between analyses. The first ``delay_taps`` run stopped with ``RHS "index + 1"
  invalid``, because vectors made after a ``tran`` belong to that run's plot. Every loop vector is now
  made before the first analysis.

The trim trial never ended
--------------------------

The first Icarus run of the settle frame (``pytest tests/test_rtl.py``) held ``stop`` high from the
first trim trial to the end of the frame, and the trim ended on 15 for a line that needed 8.

- Cause: ``stop`` and the strobe were to fall one clock after the sample of ``late``, at a clock
  count computed from the trial index, but the sample had already moved the index to the next trial.
- Fix: ``stop`` and the strobe fall at the sample clock itself. ``tests/rtl/tb_delay_trim.sv`` now
  checks the trials, the result at both ends of the range and a reset inside the settle frame.

Whole-circuit rate after the new delay line
-------------------------------------------

A 1.5 us trim run of the whole circuit at tt took 45 s with the new delay line and 30 s with the first
cut's (the same deck, run side by side by hand). It needed 2336 time points against 1727, and 5.0 ms
of device evaluation an iteration against 3.8 ms: the starved ramps of eleven stages and the kit flop
cost steps, and the line adds about 110 devices.

- Fix: the reference string, which held 683 of the circuit's devices, was cut to 448 (next note). The
  same deck then ran 21 to 25% faster, with 18 to 21% less load time an iteration.

Reference string cut to the selectable taps
-------------------------------------------

The logic can select only taps 3 to 91, so the string keeps only those taps, and the leaf level of the
mux is a decoded 4:1 behind four NOR gates. Every tap voltage of ``ref_taps`` stayed within 37 uV at
tt, slow_cold and fast_hot, and settling from either rail got shorter.

- Merging by length alone failed. A single resistor for the 151 untapped units, fitted at tt, drifts
  from the units by about 7% in its head and body terms at the corners (about 1 mV at tap 52 at
  slow_cold, estimated from the resistance split). The untapped ends are now 38 and 3 narrow resistors
  of about a unit's length, whose head and body keep the units' proportion.
- The off current at fast_hot rose from 124.6 to 164.7 nA in the first cut. Wiring the highest
  level-5 node straight through let the string leak onto a discharged vth through the open ``hi``
  gate, and the decoder's gates leaked from vdd. One level-5 gate was kept, the decoder uses NOR
  gates, and the static select inverters have narrow PMOS devices: 122.4 nA.
- One point off the block bench got slower: code 64 settling from 0 V at fast_hot takes 181.6 ns
  against 107.6 ns, because the old tree overshot into the band. Code 91 and every settling from 1 V
  that was checked got shorter.
- PMOS-only switches for the upper taps were tried and dropped. They settled about 23 ns slower at
  code 64 for little further gain.

Reference string written by hand
--------------------------------

``cells/ref_string.spice`` is written by hand as a hierarchy of subcircuits: the string unit with its
tap wire (``ref_unit``), the transmission gate (``ref_tgate``), the decoded 4:1 leaf (``ref_leaf``)
and one subcircuit for each of tree levels 2 to 5 (``ref_level2`` to ``ref_level5``), with small gates
for the decoder and the enable (``ref_inv``, ``ref_nor2``, ``ref_nand2``). Flattened to kit devices by
a script outside the project and compared with the generated netlist of commit 6967399 device by
device, it has the same 608 elements (160 NMOS, 159 PMOS, 129 rppd, one cmim and 159 wire
capacitors) with the same sizes, junction areas and nets, each a separate instance, with the
devices of each kind and the nets in the same order.

``bench/ref_taps.sp`` gave the same figures before and after. Both runs used
``signoff sim locked.toml ref_taps --corner tt,slow_cold,fast_hot -j 2``, where ``locked.toml`` is a
private copy of ``bench/crossed.toml`` with the three corners of ``signoff/ampcal.limits.toml``, run
from the root of the tree at commit 6967399 (before) and at commit f0593b9 (after).

.. list-table:: ``ref_taps`` with the generated and the hand-written netlist
   :header-rows: 1

   * - Corner
     - Netlist
     - Tap 3 (V)
     - Tap 52 (V)
     - Tap 91 (V)
     - On (uA)
     - Off (nA)
     - Settling from 0 V (ns)
     - Settling from 1 V (ns)
   * - tt
     - generated
     - 0.604011
     - 0.799117
     - 0.954420
     - 17.40
     - 7.124
     - 269.4
     - 277.9
   * - tt
     - by hand
     - 0.604011
     - 0.799117
     - 0.954420
     - 17.40
     - 7.124
     - 269.4
     - 277.9
   * - slow_cold
     - generated
     - 0.604200
     - 0.799287
     - 0.954561
     - 16.04
     - 0.925
     - 346.3
     - 321.4
   * - slow_cold
     - by hand
     - 0.604200
     - 0.799287
     - 0.954561
     - 16.04
     - 0.925
     - 346.3
     - 321.4
   * - fast_hot
     - generated
     - 0.604020
     - 0.799029
     - 0.954273
     - 19.01
     - 122.4
     - 224.8
     - 238.9
   * - fast_hot
     - by hand
     - 0.604020
     - 0.799029
     - 0.954273
     - 19.01
     - 122.4
     - 224.8
     - 238.9

The logs agree to the last printed digit, except the off current at slow_cold (0.924817 and
0.924816 nA). The planted fault ``tests/faults/string_switch_phase.patch`` was rewritten for the new
file. In a copy of commit f0593b9 it applied with ``patch -p1``, and the same ``ref_taps`` run read an
off current of 17405, 16041 and 19095 nA at tt, slow_cold and fast_hot, with the string's whole current
flowing in power-down. Its own row, ``average_current``, was not run by hand.

- The first hand-written version read 2.886 nA of off current at slow_cold, every other figure being
  the same. It placed the four NOR gates of the leaf decoder ahead of their inverters.
- Cause: ngspice reports the power-down operating point as singular (``check node xlow.low6``), and
  its solution depends on the order of the deck. That order left the string's bottom at 0.99590 V
  instead of 0.99999 V, and at slow_cold the string had not recovered by the window of 100 to 190 ns.
  A hand run of the same deck with ``ref_en`` held low read 2.93 nA in that window and 0.925 nA from
  0.9 us on, in either order.
- Fix: each NOR gate is followed by its inverter, as in the generated netlist, which gives back every
  figure. The off current of ``ref_taps`` at slow_cold still rests on the operating point.

``ref_taps`` times the settling at code 52 only. Code 3 at the bottom of the range settles slower,
which sets the reference's lead (note Reference lead and the lowest tap).

Extracted load on att
---------------------

The extraction of the drawn bank puts about 0.47 pF on att: 237 fF to vss and about 57 fF to each
bottom-plate net, against the 40 fF estimate of the schematic. Most of it is the fringe of the top
plates and their coupling to the dummy ring. It moves the trim that ``bank_ratio`` needs at tt from
-0.03% (schematic without estimates) to -0.65%, well inside the pins' range, so the base group stays
at 45 units.

Reset during a charge
---------------------

``make reset-run`` (``scripts/reset_run.py``, tt, hand header, every block from its schematic) takes
the failing case of the plan's review: 4.2 V battery, inductor and C0 at -20%, and a 50 ns reset inside
the first 30 V charge.

- First cut: with the reset at 700 ns, ``dump`` rose 0.50 ns after the reset and att stayed above
  -0.094 V, but the transducer still held 2.46 V when the restarted frame released ``dump``. A 50 ns
  reset leaves the motional branch ringing, and the first frame after it dumped for only four clocks.
- Fix: the settle frame (design review R12) keeps ``dump`` and ``att_rst`` asserted for a whole frame
  after every reset. With the reset at 2.9 us, inside the first 30 V charge after the settle frame,
  ``dump`` rose 0.50 ns after the reset, att stayed above -0.084 V, and the transducer held 0.0000 V
  when the restarted search's first frame released ``dump``. That frame judged code 128 above
  (39.86 V), then 64 below and 96 above.

Wake-up bench stopped at fast_hot
---------------------------------

``signoff sim signoff/ampcal.toml wakeup current --corner tt,slow_cold,fast_hot`` stopped the
``wakeup`` run from 1.0 V at fast_hot with "Timestep too small" at 12.49 us, in the body diode of the
bench pulser, during the second pulse's transfer.

- Cause: the benches fired the stored code 180 that stood for a typical 30 V code before the 30 V
  window moved. With the window it charges for 57 clocks instead of 45 and drives the bench core far
  past 30 V. We did not isolate why the solver stopped there.
- Fix: ``wakeup`` and ``current`` fire code 131, the typical 30 V code of the ``calibrate`` hand run at
  tt. The rerun gave 907 ns at fast_hot (``signoff sim ... wakeup --corner fast_hot``).

Drawing the comparator
----------------------

``layout/comparator.tcl`` draws every device from the kit's generators and places the kit's standard
cells, with wires at explicit coordinates. Its checks come from ``signoff run`` on a private copy of
the core configuration.

- LVS found three gate nets open (supply, reset and precharge devices). A device drawn with one gate
  contact is re-centred by the generator, which moves that contact by 0.095 um, and the vias had been
  placed for the two-contact geometry. The vias now sit on the moved contacts. The bank's switches
  needed the same allowance.
- DRC found M2.d, M3.d and M4.d (minimum area) on 0.36 um pads inside via stacks, M1.b where the
  precharge device's strap and a DI via came within 0.17 um of a gate contact, and M2.b notches between
  pads and lines. The pads inside stacks are 0.4 um, the vias moved away from the contacts, and the
  lines are as wide as their pads.
- The DI wiring was unbalanced. In the first cut dim carried 8.26 fF and dip 7.90 fF, and equal line
  lengths alone still gave 8.02 and 8.29 fF, which moved the offset by -1.0 mV on four seeds compared.
  The two DI lines now swap rows at the centre, for 8.38 and 8.46 fF.

Offset sigma of the split and the whole input pair
--------------------------------------------------

The first CI run read an offset sigma of 2.03 mV over 30 samples at tt with one device a side. With
each input device drawn as two parallel halves for the common-centroid quad, the schematic read
1.40 mV and the extraction 1.35 mV over the same 30 seeds. This note first took that as an unexplained
fall. The kit draws mismatch for each instance with sigmas that scale as one over the root of the
instance's area, so two halves in parallel should match as one device of their total area, and the
absolute width term even favours the whole device slightly.

``make offset-pairs`` runs ``offset`` at tt on the schematic with seeds 1 to 60, once on the comparator
as drawn and once on a scratch copy in which each side's two halves are merged into one 6 um device
(``scripts/offset_pairs.py whole-pair``). The same seed draws differently in the two netlists, so the
two sets of samples are independent. The intervals are the chi-square 95% intervals of a sigma, and
the p value is that of a two-sided F test of equal variance (``build/run/offset_pairs.txt``).

.. list-table::
   :header-rows: 1

   * - Input pair
     - Samples
     - Sigma (mV)
     - 95% interval (mV)
     - Mean (mV)
   * - two halves a side (as drawn)
     - 60
     - 1.422
     - 1.205 to 1.734
     - +0.31
   * - one device a side
     - 60
     - 1.888
     - 1.600 to 2.302
     - +0.12

- On these seeds the whole pair reads 1.33 times the split pair, with p = 0.031. The kit's model has no
  term that would make the split pair better, so we read this as a draw that is unusual at 5% but not
  at 1%, not as a property of the circuit. More seeds would be needed to settle it, and no cause in the
  circuit was found.
- Both intervals are about 20% wide at 60 samples, and a sigma from 30 samples is known only to about
  -20% to +34%. The row's 1.35 mV over 30 extracted samples (interval 1.08 to 1.81 mV) lies inside the
  split pair's interval, so the row and the 60-seed run agree.
- The model now takes its offset sigma from 60 samples, and the README gives the row's interval beside
  its sigma.

Levels moved by the floating bottom plates
------------------------------------------

The first CI run with the drawn bank (commit 4576baf) read level errors of +0.727, +0.628, +0.556,
+0.288 and -0.099 V for 10 to 30 V at tt, against 0.079 V at worst on the schematic, and ``drift_flag``
failed: the first 10 V pulse held 10.73 V, above the +4% window of the nominal level, but the circuit's
own threshold sat as high and raised no flag.

- Cause: the bottom plate of an unselected group floats through the frame. In the extraction each
  bottom-plate net has 0.43 to 0.56 pF to ground and 0.14 to 0.28 pF to each other group's net,
  mostly from the Metal4 tracks that run through the array, against the schematic's estimate of 5 fF.
  Through the group's 12.5 pF that wiring loads att, by about 1.8 pF at 10 V with four groups off and
  by nothing at 30 V. The ratio trim, found at 30 V, can't take out a load that differs from level to
  level.
- Fix: a capacitance model of the extracted nets (selected tracks grounded, the rest floating) chose
  41 base units and groups of 25, 26, 26 and 27, the same 145 units in the same array, each group still
  point-symmetric but for one unit. The bank on its new extraction, loaded as in ``bank_ratio`` and
  set to each level in turn at tt, gives ratios that put the levels +0.030, +0.002, +0.080 and
  +0.033 V from 10 to 25 V once 30 V is trimmed (a private deck run by ``signoff sim``).

Offset at the corners and at the highest threshold
--------------------------------------------------

``make offset-corners`` runs ``offset`` on the extracted comparator with 30 fixed-seed samples at the
extreme corners, and at slow_cold with the common mode at 0.956 V, the highest threshold the trim can
select (tap 91). The sign-off row samples tt only.

.. list-table::
   :header-rows: 1

   * - Corner and common mode
     - Sigma (mV)
     - Mean (mV)
     - Range (mV)
   * - slow_cold, 0.8 V
     - 1.24
     - +0.74
     - -1.83 to +3.62
   * - fast_hot, 0.8 V
     - 1.44
     - -0.11
     - -3.08 to +3.32
   * - slow_cold, 0.956 V
     - 3.06
     - +1.18
     - -4.18 to +8.55

The offset more than doubles at 0.956 V on the 1.08 V supply, as the first cut's note on the input pair
at 0.99 V warned: the pair's tail node rises and the first stage's gain falls. No row covers that common
mode, because vth reaches it only on the upper drift window of a part trimmed near the top of the pins'
range. The model must take the offset at the threshold that each corner's trim selects (tap 34, 0.728 V,
at slow_cold in the CI run), not the 0.8 V figure. The bench strobes every 40 ns, so only the spread stands for the 2 us frames.

Solver stopped in the bench pulser's body diode
-----------------------------------------------

The CI run of commit fb58c5b stopped ``calibrate`` at slow_cold with "Timestep too small" at 110 ns,
as the logic left reset, naming the body diode of the bench pulser's low-side switch (``dlow``). The
same deck had run at slow_cold in the CI run of 4576baf, which differed only in the bank's extraction,
and ``wakeup`` had stopped on the same diode at fast_hot before (above).

- Cause: the body diode was modelled without series resistance, so its exponential sat directly on the
  switching node, and small changes elsewhere in the circuit decided whether a step converged.
- Fix: the bench diode has 0.1 ohm of series resistance, about that of the 1 ohm switch's own body
  diode. The failing deck, cut to its first 0.6 us and run by hand, stopped in 8 s before the change and
  ran through after it.

The 30 V level at the weak end
------------------------------

``make weak-30v`` (``scripts/weak_30v.py``, tt, hand header, every block from its schematic) runs the
30 V search of design review R16's failing case: 3.0 V battery, inductor and C0 at +20%. With the 30 V
charge starting 12 clocks later, the search kept code 235 (70 clocks and tap 3, about 1.42 us of charge), held 29.98 V on
its eighth frame and 29.95 V on the ninth pulse, and ended without ``range_err``. Code 255 would have
been the ceiling before the window moved.

The model's diode dropped too little at 0 C
-------------------------------------------

The first ``signoff sim signoff/ampcal.toml calibrate`` run with the model's code (commit da84526, three
corners) printed ``model_code_diff`` of 0 at tt, -1 at slow_cold and +1 at fast_hot. The transistors'
code 131 held 30.016, 30.009 and 30.008 V at the three corners, while the model, fired alone from the
block parameters that the run saved, held 30.019, 30.106 and 29.863 V for it.

- Cause: the model scaled the thermal voltage of the high-side diode with temperature but kept its
  saturation current at the 27 C value. ngspice scales the saturation current too (EG of 1.11 eV, XTI
  of 3), which keeps the diode's drop near 1.14 V at 1 A at every temperature. The model's drop fell to
  1.04 V at 0 C and rose at 70 C.
- Fix: the model scales the saturation current as SPICE does. From the block parameters that the same
  run saved, the model then holds 30.019, 30.013 and 30.011 V at code 131, and its final codes equal the
  transistors' at every corner (0, 0 and 0).

Fired frame by frame with the same nine codes, the model then stayed within 7 mV of the transistors on
every 30 V frame but the third (code 160, 420 ns after the dump of the 36.9 V frame at code 192), where
it was 21, 5 and 172 mV high at tt, slow_cold and fast_hot. The next note gives the cause.

The model started each charge with the inductor at rest
-------------------------------------------------------

Hand runs of ``python3 scripts/calibrate.py`` at commit 6967399 (hand header, every block from its
schematic, ``SIGNOFF_CORNER`` set for the extreme corners) showed the same third frame. With the model
fired on the saved codes and block parameters, model minus transistors was:

============  ===============  =============================
corner        third frame      largest of the other frames
============  ===============  =============================
tt            +21.5 mV         +6.3 mV (frame 6)
slow_cold     +4.6 mV          +7.5 mV (frame 6)
fast_hot      +173.0 mV        +5.7 mV (frame 1)
============  ===============  =============================

The transducer was not the cause. At the third frame's ``run`` tx sat at 0.062 V at both tt and
fast_hot, rising to 0.48 V 100 ns later, and the model carries that motional current.

- Cause: after the transfer lx rings down on its own capacitance until the body diode of the low-side
  switch clamps it near -0.7 V, and the inductor then drains its current of about 57 mA through that
  diode at about one diode drop. After code 192 this takes about 0.7 us. The 200 ohm dump of lx sits
  in parallel with the clamped diode, so it takes only about 3.5 mA and does not shorten the drain.
  The next charge therefore started with the inductor still carrying -0.27 mA at tt and -2.75 mA at
  fast_hot, where the hot diode drops about 60 mV less. A scratch deck of the bench pulser alone, with
  ideal ``chg`` and ``dump`` at the frame timings of the search, held the same third frame (33.554 V at
  tt, 33.404 V at fast_hot). The model started every charge from zero current.
- Fix: the model follows the freewheel. The ring takes its current from the charge energy of lx (clx
  and the depletion capacitance of both diodes) between one diode drop above tx and the clamp, and the
  clamp's current is integrated over the diode's current, with the 200 ohm of lx while ``dump`` is high.
  The next charge starts from the current left. On the same scratch deck the model then left -0.25 and
  -2.69 mA at the next charge, against -0.27 and -2.75 mA.
- The bench was kept as it is, because a real low-side switch clamps lx with its body diode in the
  same way.
- A first version integrated the ring and the clamp as a stiff ODE. It agreed as well but made a
  power-up of the model about eight times slower (2.2 s against 0.27 s at tt), so the clamp is now
  integrated over the diode current. Timed back to back under the same load, a power-up then took
  0.66 s before and after the change.
- The split of the current between the diode and the 200 ohm was first found by a Newton iteration
  whose step test stopped it early below about 3 mA, and the clamp's current then rose with time. The
  unit test of the dump's L/R decay found it, and a bracketed root now finds the split.
- The logic testbench (``python3 scripts/logic_bench.py`` on a copy of commit 122b5ee) then failed its
  case ``range_always_above``: the reference model stopped with "the transfer did not end within two
  resonance periods" on code 0, whose charge is shorter than it takes to reverse the freewheel left by
  the frame before. Such a charge now moves nothing onto tx and leaves the freewheel flowing, and all
  25 cases passed on commit 1daf986.

The model of commit 1daf986, fired by a scratch script on the saved codes and block parameters of the
same hand runs, now agrees within 6 mV on every frame:

============  ===============  ==================================
corner        third frame      largest over the nine frames
============  ===============  ==================================
tt            +4.2 mV          +4.7 mV (frame 6)
slow_cold     +3.1 mV          +5.9 mV (frame 6)
fast_hot      +4.8 mV          +4.8 mV (frame 3)
============  ===============  ==================================

``calibrate`` now prints the model's held voltage minus the transistors' for each of its nine frames
(``frameN_model_minus_mv``), with the model fired on the transistors' own codes and its state carried
from frame to frame, and the largest magnitude as ``model_frame_error_max_mv``. The row
``model_frames`` holds it to 20 mV at every corner.
Hand runs of ``python3 scripts/calibrate.py`` at commit 02eeba8 (hand header, every block from its
schematic) printed 4.8 mV at tt (frame 6) and 4.8 mV at fast_hot (frame 3). The row has not yet run
under ``signoff`` on the extracted core.

A swapped fine select caught by the frame agreement
---------------------------------------------------

In a scratch copy of the tree of commit e9a030f (outside the repository) the two ``fine_sel`` bits were
swapped where ``cells/ampcal.spice`` connects the delay line (``xdly ... fs0 fs1``), and
``python3 scripts/calibrate.py`` ran at tt with the hand header. Codes whose fine bits are 01 or 10 then
charge with the other tap. The search still ended on code 131 (fine bits 11, which the swap leaves
alone), with ``cal30_error_v`` of +0.016 V and ``model_code_diff`` of 0, so every row that existed
before passed. Code 130's frame held 29.791 V against 29.900 V without the swap, and the run printed
``model_frame_error_max_mv`` = 112.6 at frame 7, which fails ``model_frames``. That run's model part was
an intermediate version with the ODE freewheel, and the model of commit 1daf986 gives the same 112.6 mV
from its saved traces. An earlier scratch run with the same swap ended on code 130 with the ninth pulse
0.207 V low, and code 130's frame held 110 mV less than the model's. This run stays outside CI.

Offset samples of the model
---------------------------

The model takes its offset sigma from 60 mismatch samples (seeds 1 to 60), where it took 30. The 30
samples were most of the model bench's time, so each sample was made cheaper rather than the bench longer:

- A sample bisects +-8 mV about the corner's own trip point (the run without mismatch just before it) in
  nine halvings, to the same 31 uV bracket, without the two end trials. Its ends count as found once a
  trial has fallen on each side, and a sample whose trip lies outside is run again over the full +-64 mV.
- The strobe comes 3 ns into each trial, not 10 ns, and the decision is read 25 ns after it, not 60 ns.
  A trial is 30 ns of transient against 75 ns.

A scratch script ran the sample, the full bisection and ``bench/offset.sp`` on the same seeds (hand
header, schematic comparator, common mode 0.8 V at tt and 0.728 V at slow_cold), all in mV:

=========  ====  ========  ===============  =====================
corner     seed  sample    full bisection   ``bench/offset.sp``
=========  ====  ========  ===============  =====================
tt         1     +0.8618   +0.8578          +0.9785
tt         2     -0.6063   -0.6253          -0.5148
tt         3     +0.7956   +0.7921          +0.9043
tt         4     +0.6407   +0.6217          +0.7476
tt         5     +0.8887   +0.8852          +1.0349
slow_cold  1     +1.2694   +1.2809
slow_cold  2     +0.1757   +0.1718
slow_cold  3     +1.5175   +1.5130
slow_cold  4     +1.0491   +1.0295
=========  ====  ========  ===============  =====================

The sample stays within 20 uV of the full bisection, the width of their brackets, and reads 0.09 to
0.15 mV below ``bench/offset.sp``, as the full bisection does, because the bench strobes every 40 ns
and the kick of its previous strobe is still decaying on inn. Over the five tt seeds the sigma was
0.635, 0.641 and 0.649 mV for the three.

``python3 scripts/model_bench.py`` ran at tt by hand, before (commit 6967399, 30 samples) and after
(commit 1cedb8d, 60 samples) side by side on the loaded machine, so both saw the same load:

==============================  ===========  ===========
                                30 samples   60 samples
==============================  ===========  ===========
offset runs (nominal, samples)  438 s        337 s
whole bench                     12.1 min     10.3 min
offset sigma                    1.405 mV     1.428 mV
==============================  ===========  ===========

On seeds 1 to 30, which both runs drew, the samples differed by at most 16 uV, and their sigma was
1.405 and 1.408 mV. The delay line's trim search took 167 s in both.

The first model fault crashed the bank's block run
--------------------------------------------------

The first version of the planted fault for the model's levels row drew seven units of the 30 V group as
spare dummies. In a copy of the project with it applied, the model bench stopped at tt on the bank's
block run with a singular matrix and "Timestep too small".

- Cause: a spare dummy's top plate is on vss only through the straps to its dummy neighbours. Spare
  dummies inside the array, away from the ring, leave their top plates floating.
- Fix: the fault marks the seven units as base units instead, which is a miscount of the groups with no
  floating net. A crash is no catch, so the fault has to move the figure.

Reference lead and the lowest tap
---------------------------------

The logic raised ``ref_en`` 45 clocks before each operating strobe, so ``wakeup`` read 907 to 911 ns
against its 1000 ns limit while ``ref_taps`` showed the threshold settled at code 52 within 270 to 333 ns.
Code 52 is not the slowest code, though. The string's own resistance seen from a tap is largest at the
bottom of the selectable range, and the transmission gates are weakest near mid-supply at slow_cold.

- ``bench/ref_wake.sp`` wakes six strings at once, at taps 3, 52 and 91, each from a hold at 0 V and at
  1.0 V, and prints the last entry into the 0.3 mV band. It ran by ``signoff sim`` at the three locked
  corners (a private copy of ``bench/crossed.toml`` with those corners) and at the nine crossed corners
  (``bench/crossed.toml``), on the generated netlist of commit 5e0f455. With the hand-written netlist,
  ``signoff sim signoff/ampcal.toml ref_wake --corner slow_cold`` read the same 529.75 ns.
- Tap 3 from 1.0 V is the slowest everywhere: 344.8 ns at tt, 529.8 ns at slow_cold, 294.8 ns at
  fast_hot, and 300.8 to 443.5 ns at the crossed corners (ss_hot the slowest). Tap 52 took at most
  346.6 ns (slow_cold, from 0 V) and tap 91 at most 158.7 ns.
- The lead is now 35 clocks (700 ns), 32% above 529.8 ns. It lives in the logic's package as
  ``REF_LEAD_CLOCKS``, with an elaboration check that the shortest operating frame can hold it. The own
  row ``ref_wake_lead`` holds the slowest settling to 538 ns at every corner.
- A lead of about 23 clocks would have put ``wakeup`` near half its limit, but it would leave tap 3
  unsettled at the strobe at slow_cold. We kept the margin on the slowest tap, so ``wakeup`` reads
  708, 711 and 707 ns at tt, slow_cold and fast_hot rather than about 500 ns (``signoff sim
  signoff/ampcal.toml wakeup`` on commit 9fb9d82), and ``average_current`` fell from 0.414 to
  0.379 uA at tt (``current`` on the same commit).

Whole-circuit rate
------------------

``make rate`` (``scripts/rate.py``) runs the first 1.2 us of the whole circuit from reset at tt with the
hand header and every block from its schematic, which covers the settle frame's first two delay-trim
trials. It prints the accepted and rejected time points and the analysis and load times of
``rusage all``. On the tree of 6967399 the deck took 2181 accepted and 891 rejected points, and each
trial cost about 900 of them: about 260 while ``stop`` rises and the line runs, about 300 after the
strobe, and about 340 in the 20 ns after ``stop`` and the strobe fall.

- What limited the step: no single node. Inside a burst the step follows whichever node is switching
  at the time, in turn the kit buffers behind the bridges, the starved stage nodes as they leave or
  reach a rail, the pickoff inverters and the mux, the kit flop's internal nodes, and the buffers of
  ``dec``, ``valid`` and ``late``, whose outputs drive only a bridge (steps down to 3 ps). Each of these
  nodes holds less than ngspice's chgtol of 10 fC, so its truncation error is held to reltol times
  chgtol, 1e-18 C a step, whatever the node's size. An edge then costs 15 to 30 points however fast it
  is, and the count follows the number of edges that happen one after another. This was found by
  writing every node at every accepted point of the deck and estimating each node's allowed step from
  its third divided difference.
- Circuit changes tried first, each on a scratch copy of the deck (accepted points of 2181): the kit
  flop removed, 2068; the comparator removed, 1977; the pickoffs, the mux and the flop removed, 1896;
  the whole delay line removed, 1130; 5 fF on the three return buffers' outputs and 2 fF on the flop's
  unused output, 2232; bridge edges of 500 ps instead of 50 ps, 2177; the return buffers replaced by a
  2 fF gate load (both with chgtol at 0.1 pC), 990 against 1003. None of the changes that keep the function
  moved the count by more than 2%, so none was kept.
- Attempted fix: chgtol at 0.1 pC in the whole-circuit runs (commit 3c0f3d1), which gives a small
  node the same floor as ngspice's default reltol of 1e-3 does. Every node that holds a decided
  voltage stays on the relative tolerance of 1e-4: att (20 pF and more), vth on its 1.5 pF hold
  capacitor (0.9 pC at tap 3) and the pulser. The block benches keep their own settings.
- A chgtol of 0.2 pC took 777 points on the same deck, but its ``make accuracy-check`` run stopped the
  30 V search with "Timestep too small" at 7.28 us, in the bench pulser's high-side diode (``dhigh``)
  at the start of the third frame's transfer. The cause was not isolated. A wider logistic in the bench
  switch, tried on the same deck, let the off switch conduct (1/403 of its on conductance) and turned
  the second frame's decision, so it was dropped.

The before and after trees were run side by side, at the same time, on the same machine (``make rate``
on a copy of 6967399 and on the tree of 3c0f3d1). The machine was shared with other runs, so only
figures from one side-by-side pair compare.

.. list-table::
   :header-rows: 1

   * - Tree
     - Accepted points
     - Rejected points
     - Analysis time (s)
     - Load time (s)
   * - 6967399
     - 2181
     - 891
     - 61.45
     - 52.78
   * - 3c0f3d1, chgtol 0.1 pC
     - 1003
     - 363
     - 31.52
     - 27.38

``make accuracy-check`` (``scripts/accuracy_check.py``) ran the 30 V search at tt (trim search, then
nine frames after the settle frame) with ngspice's default chgtol and with 0.1 pC side by side, on the
tree of 3c0f3d1. Both found trim 33 with the same six trials, and every frame fired the same code with
the same decision. The largest difference in held voltage was 1.38 mV, within the check's 2 mV. The
reference took 15.3 minutes and the candidate 8.5.

.. list-table::
   :header-rows: 1

   * - Frame
     - Code
     - Decision
     - Held, default (V)
     - Held, 0.1 pC (V)
   * - 1
     - 128
     - below
     - 29.6868
     - 29.6866
   * - 2
     - 192
     - above
     - 36.8596
     - 36.8604
   * - 3
     - 160
     - above
     - 33.5056
     - 33.5065
   * - 4
     - 144
     - above
     - 31.6200
     - 31.6197
   * - 5
     - 136
     - above
     - 30.6608
     - 30.6607
   * - 6
     - 132
     - above
     - 30.1776
     - 30.1783
   * - 7
     - 130
     - below
     - 29.8995
     - 29.9002
   * - 8
     - 131
     - below
     - 30.0158
     - 30.0172
   * - 9
     - 131
     - below
     - 30.0159
     - 30.0167

``make accuracy-check`` ran again on commit c111833, with the pulser's ``la`` capacitance (below) in
both runs. Both found trim 33 with the same trials, every frame fired the same code with the same
decision, and the largest difference was 1.26 mV (frame 8, 30.0162 against 30.0175 V). The reference
took 22.6 minutes and the candidate 13.7, beside other runs.

- Startup stopped with the option. A hand run of ``startup`` at tt on 3c0f3d1 (``python3
  scripts/startup.py``) ran the trim search, the settle frame, the 40 search frames and three of the
  four operating pulses in 29.2 minutes, about 3.3 us of circuit time a minute on a shared machine, and
  then stopped with "Timestep too small" at 100.57 us, in the bench pulser's body diode (``dlow``),
  during the 30 V pulse at 3.0 V. Short decks of the last two operating pulses (stored code 129, 131
  and 133, battery stepped from 4.2 to 3.0 V) ran through with the option, so the stop could not be
  reproduced in a short run.
- A first cure: the inductor's supply end ``la`` had no capacitance of its own, only the two
  behavioural switches and the inductor, so ``cla`` of 20 pF (the switches' junctions) went onto ``la``.
  With it and chgtol at 0.1 pC (the tree of ee8bf8e with both changes, the circuit and solver of
  c111833), a hand run of ``startup`` at tt ran through in 34.9 minutes on a machine shared with about
  eight other runs, with ``drift_errors`` = 0, and hand runs of ``calibrate`` at slow_cold and fast_hot
  ran their 30 V searches through (+0.0088 V and -0.0997 V, schematic blocks).
- It was not enough. In the CI run of commit 00f48cf, with both changes, ``wakeup`` from 1.0 V stopped
  at fast_hot with "Timestep too small" at 2.23 us, at the end of the first operating frame, with no
  device named. Every other bench of that run passed, ``startup`` among them (40.4 minutes, against
  40.7 in the CI run of 85e1b01 with the default).
- The option therefore came out again, with ``cla``, in commit 9fb9d82. That brought back the stop
  of the CI run of fb58c5b (note Solver stopped in the bench pulser's body diode): ``signoff sim
  signoff/ampcal.toml calibrate --corner slow_cold`` on 9fb9d82 stopped with "Timestep too small" at
  110 ns in ``dlow``, as the logic left reset. The hand-written string and the single bench top give
  the same circuit and logic, but a different order of the deck, and this solver point depends on it.
- The two stopping decks, cut to 0.6 us and 3 us and run by hand, show the pair that survives both:
  the calibrate deck of slow_cold stopped at 110 ns without ``cla`` and ran through with it, at either
  chgtol, and the wakeup deck of fast_hot from 1.0 V stopped at 2.23 us with chgtol at 0.1 pC and ran
  through with the default, with or without ``cla``. Commit 9431e97 therefore keeps ``cla`` and the
  default chgtol. ``make rate --candidate`` and ``make accuracy-check`` keep the option for the next
  attempt, which needs a bench pulser whose switches and diodes the solver can take larger steps
  through.
- Why ``startup`` as a whole gained so little was not found. Its first 6 us (trim trials of the
  settle frame and two search frames), cut from that run's deck with the extracted core and run by
  hand side by side, took 4087 accepted points and 148.5 s with the option against 7637 and 248.3 s
  without. The machine carried about ten runs during both CI runs, so their times compare only
  roughly.
- That hand run simulates the bank from its schematic, whose groups are sized for the extracted load
  of the unselected bottom plates (note Levels moved by the floating bottom plates). Its levels read
  -0.809, -0.778, -0.706, -0.409 and +0.019 V from 10 to 30 V, against the extracted bank's figures in
  CI.
- The block benches ``delay_taps`` and ``delay_wake`` were not rerun, because no netlist changed and
  they do not use the whole circuit's solver options.

The 30 V search under mismatch
------------------------------

The levels row puts the comparator's offset into the model at three sigma, and the transistor rows run
without mismatch. ``make mismatch-30v`` (``scripts/mismatch_30v.py``) runs the ``calibrate`` 30 V search
at tt with the kit's mismatch models on and seeds 1 to 6, one ngspice thread a run, every block from its
schematic. The trim is found once without mismatch (33) and held, because the offset stays untrimmed.
The run of commit c111833:

.. list-table::
   :header-rows: 1

   * - Seed
     - Final code
     - Ninth pulse minus 30 V (V)
   * - 1
     - 131
     - +0.024
   * - 2
     - 130
     - -0.100
   * - 3
     - 131
     - +0.012
   * - 4
     - 131
     - -0.007
   * - 5
     - 131
     - -0.002
   * - 6
     - 130
     - -0.096

- Every seed lies within the row's +-0.6 V, the largest error being -0.100 V. The six errors have a
  mean of -0.028 V and a sigma of 0.055 V, which is 1.48 mV at the comparator (26.7 mV for each volt
  of the 30 V level), next to the offset sigma of 1.42 mV over 60 seeds.
- Six seeds give a sigma only to within about a factor of 2, and the codes differ by one fine step, so
  the errors also hold the quantization of about 0.12 V. The model's offset term at three sigma of
  1.42 mV is 0.16 V, which covers the spread seen here.

The freewheel at the weak end of the 30 V level
-----------------------------------------------

With the inductor's freewheel in the model (note The model started each charge with the inductor at
rest), the model bench of the CI run of commit 00f48cf read ``levels_error`` = 0.943, 0.867 and 0.945 V
at tt, slow_cold and fast_hot, against 0.383, 0.375 and 0.359 V before. The row's 1.0 V still holds, but the stretch row's 0.6 V does
not. Every corner's worst case is the 30 V level at 3.0 V with L and C0 at +20%, where the search ends
on code 238 or 239 with the offset at +3 sigma.

- Cause: after a long charge the transfer leaves lx ringing with more energy, and the inductor drains
  it through the low-side body diode for most of a microsecond, so the next frame's charge starts with
  current still flowing backwards. The search frames of the weak end then each hold about 0.75 V less
  than the same code fired from rest, and the search keeps a code that an operating pulse, fired alone,
  takes higher. From the block parameters of that run at tt, the model's weak end (3.0 V, L and C0 at
  +20%, nominal top capacitor and no offset) ends on code 235, the code that ``make weak-30v`` found on
  transistors. The model holds 29.90 V with the code fired in a second search frame and 30.66 V with
  it fired from rest.
- The earlier model started each charge from zero current, so its 0.38 V was optimistic at the weak
  end. At 3.6 V with nominal L and C0 the two firings differ by 2 mV, as the ``calibrate`` row of the
  alone pulse shows.
- Not fixed here. The cure belongs to the bench core, whose dump leaves the inductor to the clamped body
  diode (the 200 ohm on lx carries only a few mA beside it), and the energy recycling rebuilds that path
  next. The stretch row stands in ``signoff/pending``.

The pulser at rest between frames
---------------------------------

The model bench of the CI run of commit 00f48cf read ``levels_error`` = 0.943, 0.867 and 0.945 V, with
every corner's worst case at the weak end of the 30 V level (note The freewheel at the weak end of the
30 V level). There each search frame held about 0.7 V less than the same code fired from rest.

- Cause: the bench core's return switch was the complement of ``chg``, so la stayed grounded through
  the dump and into the next frame. The inductor's backward current after the ring-down then drained
  through the low-side body diode with only one diode drop across the inductor, for most of a
  microsecond.
- Fix (commit 3016938): the return switch grounds la from the end of the charge until ``dump`` rises,
  over the transfer and the hold, and opens with ``dump``. The charge and return switches have body
  diodes (la to the battery, ground to la), so at ``dump`` the backward current returns to the battery
  with about vbat + 1.4 V across the inductor. The transducer short is on with ``chg`` or ``dump``, so the
  motional branch decays into it through the charge and tx is released as the transfer begins.
- la holds 5 pF of wiring and switch overlap beside the two body junctions (5 pF each at zero bias),
  about 12 pF at the battery voltage. The 20 pF of commit 9431e97 is gone. With the junctions on la and
  la grounded outside the drain, every whole-circuit bench ran through at its corners without it in the
  CI run of commit 8f2e00b.

Five failures came up on the way.

- The first ``make pulser-rest`` run left tx at up to 0.47 V when the charge began (255 twice at 70 C).
  The short opened at clock 4 with ``dump``, and the motional branch charged the floating C0 in the
  22 ns before ``chg`` rose. The short now holds for about 40 ns after ``dump`` falls (a 60 ns RC on
  ``dump``), and ``dump`` itself still closes it at once. With the RC on both edges the short closed
  40 ns late after each frame, and 255 twice at 70 C moved from +4.9 to +16.4 mV.
- A ``signoff sim`` run of ``calibrate`` at tt stopped with "Timestep too small" on ``dchg`` at 1.93 us,
  in the settle frame of its ``alone30`` deck. That deck, cut to 2 us, stopped the same way in 66 s. In
  a long ``dump`` la floated, and the tank of the inductor and la's 12 pF rang through the 200 ohm on
  lx at a Q of about 5. The return switch now closes again about 200 ns after ``dump`` rises (a 300 ns
  RC on ``dump``), when the drain has long ended, so the idle tank is overdamped. The cut deck then ran
  through.
- Redrawing the datasheet's held-voltage curve from the CI run of 8f2e00b stopped with "the transducer
  short ends 3.3 ns before the charge" at slow_cold. The model fired a frame at time zero as if ``dump``
  had only just risen, so the short's RC had not charged. It now takes ``dump`` as high since long before
  the first frame (commit ae02aff), and a unit test fires that frame at 1.08 V. Every frame of the CI
  benches starts after the settle frame or 600 ns into an operating frame. Fired by a scratch script on
  the block parameters and codes of ``calibrate`` and ``weak30`` in that run, the model's held voltages
  and final codes were the same to 0.1 mV before and after.
- The model's first drain window was timed from the start of each integration step rather than from
  the rise of ``dump``, so the return switch closed again too early whenever a frame's drain was
  integrated in more than one piece. The plant now keeps the time of the last rise of ``dump``, and a
  unit test compares the window with one that never closes.
- Parallel hand runs of ``make pulser-rest`` could read the run-time ``.spiceinit`` while another run
  rewrote it. It is now written to a temporary file and renamed (commit 0898367).

``make pulser-rest`` (``scripts/pulser_rest.py``) fires the weak end's code pairs on the core alone,
with ideal ``chg`` and ``dump`` on the search's frame timing (tt, 3.0 V, 12 uH, 564 pF). Each second
frame is compared with the same code fired from rest. On commit 7d28ae4 it gave, at 0 / 27 / 70 C:

=============  ======================  ========================  ============================
codes          second minus rest, mV   current at next charge,   current 160 ns after
                                       uA                        ``dump``, mA
=============  ======================  ========================  ============================
235 then 235   +2.0 / +1.9 / +2.1      +3.3 / +4.1 / +5.7        +0.01 / +0.08 / +0.20
240 then 232   +3.6 / +3.5 / +3.4      +3.3 / +4.6 / +7.5        -0.04 / +0.02 / +0.14
248 then 244   +1.5 / +1.6 / +1.0      -20.7 / -23.4 / -24.8     -0.01 / +0.06 / +0.18
255 then 255   -2.7 / -1.1 / +8.9      -68.3 / -41.1 / +149.4    +0.07 / +0.15 / +0.28
=============  ======================  ========================  ============================

The current 160 ns after ``dump`` is read in the frame fired from rest, because at code 255 the next
charge starts 142 ns after ``dump``. tx stayed within 0.152 V of ground through every charge (255 at
70 C), which is the motional current through the 20 ohm short. Design review R25 had estimated +1.1
and +2.0 mA at the next charge after 255 twice at 27 and 70 C; the rebuilt core leaves -41 and +149 uA.

The model's plant (commit 7e51d58) follows the new hold, the drain and the short. It integrates the
inductor, la and lx with the four body diodes and their junctions from ``dump`` until the network
comes to rest, with the drain window's RC. On scratch decks of the core alone at the same pairs and
temperatures, at the weak end, at nominal conditions and at the strong end, the change from the first
frame to the second agreed with ngspice within 1.0 mV, and the current at the next charge within
16 uA. In the CI run of commit 8f2e00b the model's 162 conditions took 86 to 87 s a corner, and the
whole model bench, with its block simulations, 6.9 to 7.5 minutes.

In the CI run of commit 8f2e00b ``calibrate``'s code fired alone held 1.6, 1.9 and 2.6 mV less than
its ninth frame at tt, slow_cold and fast_hot (own row ``alone_minus_ninth``, 50 mV). The bench
``weak30`` (``scripts/weak_30v.py``, the same as ``make weak-30v``) ran the 30 V search at 3.0 V with L
and C0 at +20% at tt. It ended on code 224 without ``range_err``, 0.118 V below 30 V, with the code
fired alone 2.2 mV below the ninth frame, and the model fired on the same nine frames within 6.7 mV of
the transistors. With the old core the same search had ended on code 235 (note The 30 V level at the
weak end), because every frame after the first held low. The model bench read ``levels_error`` = 0.343,
0.378 and 0.358 V, and every corner's worst level is now at 4.2 V with the offset at -3 sigma.

Wake-up from power-down at the slowest taps
-------------------------------------------

``wakeup`` passed with a lead that the reference cannot meet (design review R26). It woke only the taps
of trim 32, which settle within 275 ns, counted from ``ref_en``, which the logic raises a fixed 35
clocks before the strobe, and took the later of the strobe and vth's settling, extrapolated when vth
had not settled. The design review's scratch copy with the lead cut to 15 clocks read 311 ns at
slow_cold and passed every row.

- Fix (commit 2b51ac9): ``wakeup`` also wakes tap 3 (trim 0, the 10 V lower window, loaded through the
  bench wrapper's ``LOWER_NEXT``) from a hold at 1.0 V, and tap 91 (trim 63, upper window) from 0 V.
  Each wake is counted from the first of ``delay_en`` and ``ref_en`` to the valid decision, less the
  charge from ``run`` to ``stop``. vth is read against its tap 1 ns before the strobe, and the own row
  ``wake_threshold`` holds it within 0.3 mV. ``measure.settle_time`` no longer extrapolates.
- Counted that way the old frame comes to 45 clocks and the decision, about 912 ns, because ``run``
  came 31 clocks after ``delay_en``. ``delay_wake`` with ``run`` at 100 ns read a tap error of
  0.0027 ns at slow_cold (``signoff sim ... delay_wake --at wait=100n`` on the tree of commit
  2b51ac9), and the line's current is within 1% of its final value 38 ns after ``delay_en``. The
  wait is now 21 clocks (``DELAY_WAIT_CLOCKS``). A shorter one would not shorten the wake-up, because
  a charge of no clocks still needs the strobe 35 clocks after clock 0 for the reference's lead.
  ``delay_wake`` raises ``run`` 420 ns after ``delay_en`` and read 0.0007, 0.0026 and 0.0067 ns at
  tt, slow_cold and fast_hot.
- ``ref_wake_lead``'s text now says what its limit is, the lead over 1.3 (538 ns).

``signoff sim signoff/ampcal.toml wakeup`` on the tree of commit 2b51ac9 read 708, 711 and 707 ns at tt,
slow_cold and fast_hot. Tap 3 from 1.0 V settled 213.5, 535.5 and 142.5 ns after ``ref_en``, and the
largest threshold error at a strobe was 0.026 mV (tap 3 at slow_cold). In a scratch copy with
``REF_LEAD_CLOCKS`` at 15 the same bench at slow_cold read 711 ns for ``wakeup`` and failed
``wake_threshold`` with 2.63 mV at tap 3, while trim 32's taps stayed within 0.19 mV. The bench now
takes 5.6 to 6.9 minutes a corner against 3.5 to 4.0 before.

The tool took a settled threshold error (0.001 mV at tt against 0.3 mV) for a figure without its
unit's prefix and left the row unmeasured. The bench lists ``threshold_error_mv`` under
``as_printed``.

Comparator benches on the reference's output
--------------------------------------------

``offset``, ``decide``, ``noise`` and the model's offset runs drove inn through 27 kohm and 4 pF, the
plan's first estimate of the reference (design review R27). The string schematic's output resistance,
the real part of the impedance at vth at 1 kHz with vref behind 100 ohm, is:

=====  ==========  ==========  ==========
tap    tt          slow_cold   fast_hot
=====  ==========  ==========  ==========
3      15.4 kohm   31.9 kohm   13.2 kohm
52     12.6 kohm   14.6 kohm   10.2 kohm
91     4.1 kohm    4.6 kohm    3.6 kohm
=====  ==========  ==========  ==========

vth reads 2.9 pF at 100 kHz but 1.6 pF at 10 GHz, because the tree and tap junctions sit behind the
mux. The benches and ``model/blocks.py`` now drive inn through two sections of kit devices fitted to
the schematic's impedance at tap 52 and tt from 100 kHz to 10 GHz, within 8%: 9.1 kohm of rppd into
1.94 pF, then 3.4 kohm into the 1.5 pF hold capacitor and 0.22 pF at vth (commit 0b0ca37). Three
failures came before it.

- One rppd of 12.6 kohm on the hold capacitor missed the schematic's trip point by +0.12, +0.33 and
  -0.27 mV at tt, slow_cold and fast_hot (one strobe from rest), because it leaves out the
  capacitance behind the mux. The two sections miss it by -0.05, -0.12 and -0.13 mV.
- The string schematic itself made each offset bisection 12.5 times slower (106 s against 8.5 s at
  tt), and ``noise`` also runs in the drawn core's configuration, whose library holds no string.
- With the sections placed before the comparator in the deck, the model's offset sigma read 1.69 mV
  and ``levels_error`` 0.357 V at tt. The kit draws mismatch in deck order, so the new devices changed
  the comparator's draws. They now follow the comparator and its loads, so a seed draws the comparator
  as before, and a unit test keeps that order.

``decide`` now finds the trip point on the same network (13 trials from rest, read 1 ns before the
strobe, a 16 uV bracket) and applies -1, +1 and -1 mV about it. A frame counts as wrong until its
decision is right and valid and its overdrive is within 0.1 mV of its aim, and the own row
``decide_wrong`` holds the count at none. Its first version printed no wrong decisions from a run that
had lost its trip point: a vector made after an analysis is gone after the next one, and ngspice takes a
condition that it cannot evaluate as false. The state is now made before the first analysis, and every
frame starts as wrong. Scratch copies with the trip outside the span, the inputs swapped, valid not
measured and 0.8 mV of overdrive each gave three wrong decisions.

The systematic offset without mismatch, from ``signoff sim ... offset --samples 0`` (a strobe every
40 ns) and from the model's bisection (one strobe from rest), at tt / slow_cold / fast_hot:

====================  =========================  =========================
inn driven by         ``offset``, mV             one strobe from rest, mV
====================  =========================  =========================
27 kohm and 4 pF      +0.340 / +0.761 / -0.158   +0.269 / +0.718 / -0.138
the two sections      -0.098 / +0.795 / -0.993   -0.043 / +0.608 / -0.773
string schematic      -0.122 / +0.763 / -0.858   +0.009 / +0.728 / -0.644
====================  =========================  =========================

The kickback compensation stays at 9.3 fF. The extreme corners still sit about zero within 0.1 mV, and
1 fF more on inn moves every corner by +0.39 to +0.47 mV, so no other value narrows the 1.4 mV spread
across corners. The production trim takes up the offset at 27 C in any case.

Figures from ``signoff sim`` on the tree of commit 0b0ca37, with the same benches before the change in
brackets (on 19452d7, the model bench on d930a28). The CI run of 0b0ca37 gave the same ``decide_ns``,
offset sigma, noise and ``levels_error``:

- ``decide_ns`` 9.39 / 11.81 / 8.91 ns (9.43 / 12.12 / 8.92), with no wrong decision at any corner.
  ``decide`` takes about 49 s a corner (18 s).
- ``offset`` sigma at tt 1.3534 mV over 30 samples (1.3533 mV), the mean -0.074 mV (+0.292 mV).
- ``noise`` at tt 128.99 uV in both configurations (128.99 uV). Its .noise comparator keeps an ideal
  source on inn, so the reference's own noise is not in the row (kT/C on 1.7 to 2.9 pF is 38 to 49 uV by
  calculation, not simulated). The transient that sets the integration time still steps 1 mV about
  zero, and the time moved only from 8.096 to 8.123 ns with the new source.
- The model bench at tt: ``levels_error`` 0.3422 V (0.3429 V), the offset at the trim -0.039 mV
  (+0.273 mV), and the sigma of 60 samples 1.335 mV (1.332 mV).

``make offset-corners`` still runs the offset bench at tap 91 through the tap 52 sections, and has not
been rerun (``signoff/pending``).

Whole-circuit rate through the rebuilt core
-------------------------------------------

We took chgtol at 0.1 pC through the bench core of commit 3016938, whose return switch opens only for
the drain after ``dump`` and grounds ``la`` again about 200 ns later. Every run below used the tree of
commit 99ff2c0 or a scratch copy of it with chgtol at 0.1 pC in every whole-circuit run (the candidate).

- The deck that stopped before now runs. ``signoff sim signoff/ampcal.toml wakeup --corner fast_hot``
  on the scratch copy ran through, with ``wakeup`` at 707 ns and ``wake_threshold`` at 0.0034 mV,
  where the CI run of 00f48cf had stopped at 2.23 us on the core before 3016938. No stopping deck was
  left to cut there.
- The accuracy check now has the weak end. ``make accuracy-check`` adds two-frame decks at 3.0 V with L
  and C0 at +20% (235 twice, and 240 then 232, after the settle frame) and runs them and the 30 V
  search at tt, slow_cold and fast_hot, four runs at once. The pairs held within 1.71 mV and the
  inductor current at the next charge within 0.57 uA at all three corners. The searches found the
  same trims (33, 15 and 54), trials, codes and decisions, but at fast_hot the candidate held frame 8
  (code 131) 2.57 mV above the default, over the check's 2 mV. tt and slow_cold stayed within 1.33
  and 1.10 mV. The reference searches took 9.8 to 9.9 minutes and the candidate's 6.2 to 6.4.
- ``startup`` stopped with the candidate. ``signoff sim signoff/ampcal.toml startup --corner tt`` on
  the scratch copy stopped with "Timestep too small" at 23.297 us in ``dlow``, 7 ns after the strobe
  of a 25 V frame. ``dlow`` was carrying the inductor's 30 mA back-swing after the transfer, and no
  pulser node was moving. The deck cut at 23.4 us and run by hand stopped at the same time. Each of
  three unrelated changes let the cut deck run through: 1 ohm instead of 0.1 ohm in ``dlow``, abstol
  at 0.1 nA instead of 1 pA, and the node shunt at 1 Gohm instead of 100 Gohm. It is a solver point,
  like the stops of the earlier attempts, rather than a fault of one device, and no change was kept.
- Result: the check fails at fast_hot and ``startup`` stops, so the whole circuit keeps ngspice's
  default chgtol. ``rate_goal`` stays in ``signoff/pending`` after four recorded attempts.

``make rate`` now runs its deck with both settings side by side and prints the points of each phase
(``scripts/step_phases.py``). A point counts in the first window that holds it: 40 ns after ``stop``
rises, 30 ns after the strobe rises, the first 400 ns after ``dump`` rises (the drain), the rest of
``dump`` (the idle state), and the remainder. The run of commit 99ff2c0:

.. list-table::
   :header-rows: 1

   * - Solver
     - After ``stop``
     - After the strobe
     - Drain
     - Rest of ``dump``
     - Other
     - Accepted points
     - Analysis time (s)
   * - default chgtol
     - 1035
     - 12
     - 335
     - 789
     - 38
     - 2209
     - 37.97
   * - chgtol 0.1 pC
     - 446
     - 8
     - 201
     - 367
     - 24
     - 1046
     - 20.18

That is 2.11 times fewer points but only 1.88 times less analysis time, because each of the
candidate's points took more Newton iterations (5.2 against 4.7). Two other ngspice runs shared
the eight cores with the pair. The settle frame's delay-trim trials run while ``dump`` is high, so most
of this deck's points fall after ``stop`` and in the rest of ``dump``.

``startup`` ran at tt on the extracted comparator and bank, with the default on the tree of 99ff2c0
and with the candidate on the scratch copy, side by side on the same machine. The candidate's run
stopped at 23.297 us, so its points are compared with the default's up to 23.29 us. A third run took
the candidate through the whole of ``startup`` with ``dlow`` at 1 ohm, by hand on the same deck.

.. list-table::
   :header-rows: 1

   * - Run
     - After ``stop``
     - After the strobe
     - Drain
     - Rest of ``dump``
     - Other
     - Accepted points
     - Analysis time (min)
   * - default, to 23.29 us
     - 6722
     - 2002
     - 5660
     - 2950
     - 6647
     - 23981
     -
   * - chgtol 0.1 pC, to 23.29 us
     - 3506
     - 928
     - 3778
     - 1820
     - 5149
     - 15181
     -
   * - default, whole run
     - 21788
     - 9187
     - 24354
     - 13349
     - 25310
     - 93988
     - 28.3
   * - chgtol 0.1 pC, ``dlow`` at 1 ohm, whole run
     - 12113
     - 4210
     - 15874
     - 10360
     - 18828
     - 61385
     - 20.2

The default's ``startup`` took 31.5 minutes in all (trim search included), with level errors
within 0.094 V. With the option the bursts after ``stop`` and the strobe fell
by 1.8 and 2.2 times, while the drain fell by 1.5 times and the idle state and the remainder by only
1.3, so the whole run took 1.53 times fewer points and 1.40 times less analysis time. The two whole
runs overlapped for 5 of their minutes only, so their times compare roughly. Even if the option held
its accuracy, ``startup`` would stay well short of twice the rate.

Two faults of the counting script came up on the way.

- The first count gave the drain and the idle state precedence over the ``stop`` and strobe windows.
  The settle frame's delay-trim trials run while ``dump`` is high, so ``make rate`` put none of its
  points after ``stop`` (0 against 1035). The short windows now come first, and a unit test fires a
  strobe inside ``dump``.
- The hand run with ``dlow`` at 1 ohm printed its step table with nine digits, and near 100.39 us two
  accepted points shared a printed time, which the shared table reader refuses. The step table's own
  reader now takes a repeated time and refuses only time that goes back, with a unit test of each.

The idle state was examined from these counts and one hand deck.

- The lx tank is overdamped once ``la`` is grounded again after the drain. The core alone, fired once
  by hand (0.7 us charge at 3.6 V) and then left in ``dump`` for 5 us with the default solver, took 20
  points every 400 ns in the idle state, the 20 ns largest step, with the transducer's motional branch
  removed.
- With the transducer in place the same deck took 36 points every 400 ns through the whole 5 us, and
  in ``startup``'s long idle periods the step stays near 5.7 ns (about 35 points every 200 ns) for 4 us.
  That is the motional branch (160 uH and 25 pF behind 1.2 kohm, Q of 2 at 2.5 MHz) ringing down into
  the short on tx, and the solver follows its decay at tens of points a period until its flux falls
  under chgtol. The short would need about 3.9 kohm to overdamp that branch, which would leave C0
  charged at the next charge (design review R23), so the idle state keeps its 20 ohm short.

The model's offset samples in one deck
--------------------------------------

The model bench's 60 mismatch samples are 60 ngspice runs of one comparator each. We tried one deck of
60 comparator instances, each with its own input network, strobe buffer, loads and reference sections,
bisected together with a bracket of its own in one control loop. The kit draws mismatch for each device
instance, so the copies drew independent offsets: without the mismatch sections six copies tripped
within 0.2 uV of each other, and with them at seed 1 they read from -2.45 to +0.49 mV. Draws follow deck
order, so copy 1 gave the same trip as the old seed-1 run (0.4147 mV).

- Failure: the deck was slower. ``signoff sim signoff/ampcal.toml model --corner tt`` on commit 99ff2c0
  and on a scratch copy with the one-deck samples, started together, took 7.5 and 11.4 minutes, of which
  the samples took 210 s as 60 runs and 437 s as one deck. The offset sigma read 1.335 and 1.520 mV on
  the different draws, and ``levels_error`` 0.342 and 0.346 V.
- Cause: the device evaluations are most of a run's cost, and the copies share one time axis, so every
  copy is solved at every other copy's regeneration. The total Newton iterations rose from 12.7k for one
  copy to 19.0k for 60, and the cost per copy from 4.45 s alone to 5.1, 5.6 and 7.3 s in decks of 5, 15
  and 60 (hand runs under the same load). KLU cut the 60-copy deck by about a fifth, still about twice the
  separate runs.
- Fix: none. The samples stay 60 separate runs, and the model bench's length in CI is unchanged.
