ampcal datasheet
================

ampcal sets the inductor charge time of a resonant ultrasound transmit pulser so that the held
transducer voltage lands on five levels: 10, 15, 20, 25 and 30 V. It is built in IHP SG13G2 on a
1.2 V supply. At power-up it trims its fine delay line against the 50 MHz clock, then searches a charge
code for each level with eight pulses, and holds the codes. In operation each transmit request fires one
pulse with the stored code of the requested level, makes one comparison, and flags drift in either
direction without changing the codes.

The pulser core, the inductor, the transducer and the 2 pF top capacitor of the attenuator are outside
the IP. The IP holds the bottom of the attenuator (a switched cap_cmim bank), the reference string, a
dynamic comparator, the trimmed delay line and the search logic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 68

   * - Pin
     - Dir
     - Domain
     - Function
   * - ``att``
     - in
     - analog
     - Bottom plate of the off-chip top capacitor. Only NMOS gates and drains touch it. It follows the
       transducer voltage times the bank's ratio, so it peaks with the transducer, and a search trial far
       enough above the level takes it above 1.2 V.
   * - ``vref``
     - in
     - analog
     - 1.0 V reference. It draws about 18 uA while ``ref_en`` is high and nothing otherwise.
   * - ``chg``
     - out
     - 1.2 V
     - Charge command to the pulser core's gate driver. High for the charge time of the fired code.
   * - ``dump``
     - out
     - 1.2 V
     - Discharges the transducer and the inductor. Asserted in reset and between frames.
   * - ``clk``
     - in
     - 1.2 V
     - 50 MHz clock of the logic.
   * - ``rst_n``
     - in
     - 1.2 V
     - Asynchronous reset, active low. Its release starts the power-up calibration.
   * - ``trim[5:0]``
     - in
     - 1.2 V
     - Ratio trim from production test, 0.5% a step around trim 32. Held static.
   * - ``level[2:0]``
     - in
     - 1.2 V
     - Level of the next pulse, 0 to 4 for 10 to 30 V. Captured with ``tx_req``.
   * - ``tx_req``
     - in
     - 1.2 V
     - Transmit request, high for at least two clocks. Synchronised inside.
   * - ``busy``
     - out
     - 1.2 V
     - High during the calibration and during an operating frame.
   * - ``cal_done``
     - out
     - 1.2 V
     - Rises after the settle frame and the 40 search frames (82 us after reset).
   * - ``range_err``
     - out
     - 1.2 V
     - A level's code ended at 0 or 255, or a request named a level above 4. Cleared by reset.
   * - ``drift_hi``, ``drift_lo``
     - out
     - 1.2 V
     - Result of the last upper-window or lower-window operating pulse of any level.
   * - ``vdda``, ``vddd``, ``vss``
     - supply
     -
     - 1.2 V +-10% analog and logic supplies, ground.

Registers
---------

The logic holds these registers. None is visible on a bus, and every one is cleared by ``rst_n``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Register
     - Bits
     - Content
   * - ``codes[0..4]``
     - 5 x 8
     - Charge code of each level, ``{coarse[5:0], fine[1:0]}``. The 30 V charge is 12 clocks longer
       than its coarse code says.
   * - ``delay_trim``
     - 4
     - Bias trim of the fine delay line, found in the settle frame.
   * - ``lower_next``
     - 5
     - Per level, whether the next operating pulse uses the lower window.
   * - ``range_err``, ``drift_hi``, ``drift_lo``
     - 3
     - The flags on the pins of the same names.

Operation
---------

Power-up
~~~~~~~~

After reset the logic runs one settle frame of 100 clocks with ``dump`` asserted, in which four trials
set the delay line's trim. The search then takes eight frames of 2 us for each level, 30 V first. In
each frame ``dump`` falls at clock 4, ``chg`` rises at clock 5 and lasts the trial's charge time, the
comparator is strobed 14 clocks after the end of the coarse charge, its decision is read 3 clocks later,
and ``dump`` rises again one clock after that. A level is the transducer voltage at the strobe, the
held voltage. The transducer peaks above it at the end of the transfer, because its motional branch then
takes part of C0's charge, and the calibration does not hold that peak. A bit is kept when the held
voltage is below the level, so each level ends on the largest code below it. A trial whose charge is
longer than that of the level above is decided as above without a pulse.

::

    clock      0   4 5         5+c       +14      +17 +18            99
    dump     ‾‾‾‾‾‾‾\_________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    chg      _________/‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________   c clocks + fine tap
    transfer                        /\____ held ______________________
    strobe   __________________________________/‾‾‾‾‾‾\_____________
    decision                                          ^ read

Operating pulses
~~~~~~~~~~~~~~~~

Each ``tx_req`` fires one frame with the stored code of ``level``. The delay line's bias turns on at
clock 0 of the frame, ``chg`` rises at clock 21, and the reference turns on 35 clocks before the strobe,
at clock 0 for a charge of no clocks and during the charge for longer ones. The wake-up, from clock 0
to the valid decision less the charge, is therefore 35 clocks and the decision.
Pulses of a level alternate the threshold between +8 trim steps and -m steps (m = 17, 14, 13, 12 and
11 for 10 to 30 V). ``drift_hi`` is set when an upper pulse is judged above, ``drift_lo`` when a lower
pulse is judged below. A request during the calibration is ignored.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Battery
     - 3.0 to 4.2 V, 0.1 ohm source resistance
   * - Inductor
     - 10 uH +-20%, Q of 30
   * - Transducer
     - C0 470 pF +-20%, motional Q of about 3 or less, so a frame 2 us after another starts from rest
   * - Pulser at rest
     - the inductor within 0.5 mA of zero 160 ns after ``dump`` rises, and the transducer held at ground
       until the transfer begins. The bench pulser core leaves at most 0.28 mA at the weak end (3.0 V, L
       and C0 at +20%), up to code 255 and from 0 to 70 C (``make pulser-rest`` on commit 7d28ae4)
   * - Top capacitor
     - 2 pF +-2.5% (C0G), with 0.5 pF of pad and trace on ``att``
   * - Reference
     - 1.0 V on ``vref``
   * - Transmit request
     - ``tx_req`` high for at least two clocks, with ``level`` held while it is high
   * - Pulse rate
     - a request while ``busy`` is high is ignored, and the longest operating frame lasts 2.5 us; the
       current figure is at 10 kHz
   * - Supply and temperature
     - 1.2 V +-10%, 0 to 70 C

Performance
-----------

Each row is the specification's limit or the project's own, with the figure at each corner from the CI
run of commit 0b0ca37 (``make test`` in a fresh clone, both configurations SIGNOFF PASS). Figures
marked *extracted* come from whole-circuit or block benches with the comparator and the bank simulated
from their capacitance-only extraction and the reference string, the delay line and the kit's buffers
from their schematics. Figures marked *model* come from the Python model, whose block parameters the
same bench simulated on that netlist at the corner.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 12 8

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - From
   * - 30 V level after eight pulses (``cal30_error``)
     - +-0.6 V
     - -0.098 V
     - +0.009 V
     - +0.009 V
     - extracted
   * - Final 30 V code fired alone minus the ninth frame (``alone_minus_ninth``)
     - +-50 mV
     - -1.6 mV
     - -1.9 mV
     - -2.6 mV
     - extracted
   * - The same at 3.0 V with L and C0 at +20% (``weak30_alone_minus_ninth``)
     - +-50 mV
     - -2.2 mV
     - 
     - 
     - extracted
   * - ``range_err`` after that weak-end search (``weak30_range``)
     - 0
     - 0
     - 
     - 
     - extracted
   * - Model's held voltage minus the transistors' over that search's nine frames (``weak30_model_frames``)
     - 20 mV
     - 6.7 mV
     - 
     - 
     - model, extracted
   * - Five levels over battery, L, C0, top capacitor and +-3 sigma offset (``levels_error``)
     - 1.0 V
     - 0.342 V
     - 0.378 V
     - 0.361 V
     - model
   * - The same, stretch row (``levels_error_stretch``)
     - 0.6 V
     - 0.342 V
     - 0.378 V
     - 0.361 V
     - model
   * - Model's final 30 V code minus the transistors' (``model_agreement``)
     - +-1 fine step
     - 0
     - 0
     - 0
     - model and extracted
   * - Five levels after the power-up search (``startup_levels``)
     - 1.0 V
     - 0.094 V
     - 
     - 
     - extracted
   * - Drift flags against the held amplitude (``drift_flag``)
     - 0 pulses
     - 0 of 4
     - 
     - 
     - extracted
   * - Power-down to first valid comparison, from ``delay_en`` less the charge, at taps 3 and 91 from the
       farther rail and at trim 32 (``wakeup``)
     - 1000 ns
     - 708 ns
     - 711 ns
     - 707 ns
     - extracted
   * - vth against its tap at the first strobe after a power-down (``wake_threshold``)
     - 0.3 mV
     - 0.0010 mV
     - 0.0257 mV
     - 0.0034 mV
     - extracted
   * - Model's held voltage minus the transistors' over the nine 30 V frames (``model_frames``)
     - 20 mV
     - 4.2 mV
     - 5.2 mV
     - 3.7 mV
     - model, extracted
   * - Slowest wake of the reference from a rail, taps 3, 52 and 91 (``ref_wake_lead``)
     - 538 ns
     - 344.8 ns
     - 529.7 ns
     - 294.8 ns
     - schematic
   * - Comparator offset sigma, 30 samples at 0.8 V (``offset_sigma``)
     - 3 mV
     - 1.35 mV
     - 
     - 
     - extracted
   * - Comparator noise, estimate from .noise (``noise``, ``comparator_noise``)
     - 300 uV rms
     - 129 uV
     - 117 uV
     - 143 uV
     - extracted
   * - Average analog and reference current at 10 kHz (``average_current``)
     - 1 uA
     - 0.358 uA
     - 
     - 
     - extracted
   * - Trim the bank needs at 30 V (``bank_ratio_trim``)
     - -16 to +15.5%
     - -0.65%
     - -9.30%
     - +9.80%
     - extracted
   * - Strobe to valid at 1 mV about the trip point (``decision_time``)
     - 30 ns
     - 9.4 ns
     - 11.8 ns
     - 8.9 ns
     - extracted
   * - Wrong or invalid decisions at 1 mV about the trip point (``decide_wrong``)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Largest step between charge times, 0 and 70 C (``fine_step``)
     - 7 ns
     - 5.34 / 5.39 ns
     - 5.26 / 5.09 ns
     - 5.14 / 5.23 ns
     - schematic
   * - Tap error with ``run`` 420 ns after the delay line wakes (``delay_wake``)
     - 0.5 ns
     - 0.0007 ns
     - 0.0026 ns
     - 0.0067 ns
     - schematic
   * - Logic testbench against the model (``logic_bench``)
     - 0 checks
     - 0 (25 cases)
     - 
     - 
     - RTL
   * - Unknown outputs after reset (``logic_reset``)
     - 0 outputs
     - 0
     - 
     - 
     - RTL
   * - Setup and hold slack, slow corner (``flow_setup_slow``, ``flow_hold_slow``)
     - 0 ns
     - 4.95 / 0.33 ns
     - 
     - 
     - routed
   * - Setup and hold slack, fast corner (``flow_setup_fast``, ``flow_hold_fast``)
     - 0 ns
     - 5.57 / 0.097 ns
     - 
     - 
     - routed
   * - Routing violations (``flow_route``)
     - 0
     - 0
     - 
     - 
     - routed

Rows whose slow_cold and fast_hot cells are empty are held at the typical corner only, as the
specification states, or have no process corner. The logic's flow times its own slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners with a 5% derate at 50 MHz. The trim found at 27 C was 31, 14
and 53 for the typical, slow and fast processes, and the delay line's trim 7, 12 and 5.

Main curves
-----------

Runs named with the curves:

- A: ``calibrate`` at the three corners in the CI run of commit 0b0ca37.
- B: ``model`` at the three corners in the same run.
- C: ``startup`` at tt in the same run.
- D: ``current`` at tt in the same run.

The curves are drawn by ``scripts/plot_datasheet.py`` (``held``, ``levels``, ``offset``, ``delay``,
``current``), ``scripts/plot_startup.py`` and ``scripts/plot_layout.py`` from the runs named with them.

.. figure:: held_code.png

   Held transducer voltage at every frame of the 30 V search and the ninth pulse, on transistors, with
   the model's held voltage from the block parameters of the same bench (run A). The delay line is
   trimmed, so the corners lie on one curve. The right panel gives the model's error when it fires the
   same nine frames in sequence, with the transducer and the inductor carried from frame to frame. It
   stays within 5.2 mV at every corner (own row ``model_frames``).

.. figure:: levels_error.png

   Error of the five levels over battery, L and C0 from the model, the worst above and below over the
   other conditions (top capacitor at -2.5% and +2.5%, offset at -3, 0 and +3 sigma), from
   ``make model-sweep`` on commit 9d6efd2 (battery in 0.1 V steps, L and C0 in 5% steps, 6318
   conditions a corner). The worst level was 0.382 V off at tt (30 V), 0.415 V at slow_cold (15 V) and
   0.368 V at fast_hot (20 V), with no range error. Solid lines are the highest error, dashed the lowest.
   This sweep predates the rebuilt bench pulser core and the model that follows it, and it has not been
   rerun since. The model bench of run B, on the coarser grid of CI, gives 0.342, 0.378 and 0.361 V.

.. figure:: offset_histogram.png

   Comparator offset, 60 fixed seeds at each corner on the extracted comparator, at the threshold
   that the corner's trim selects (run B). Each sample is a bisection with one strobe from rest, as
   in a calibration frame.

.. figure:: delay_steps.png

   Steps between the four taps and from tap 3 to the next coarse code after the power-up trim (run B).

.. figure:: frame_current.png

   Analog supply and reference current in one 30 V operating frame at tt (run D). The reference is on
   for the 35 clocks before the strobe and the delay line's bias from clock 0, 21 clocks before the
   charge.

.. figure:: startup_tt.png

   The power-up search and four operating pulses at tt on transistors (run C).

.. figure:: comparator_layout.png

   The drawn comparator (660 um2), from ``make layout`` on commit 9d6efd2.

.. figure:: atten_bank_layout.png

   The drawn attenuator bank (0.103 mm2), from ``make layout`` on commit 9d6efd2.

.. figure:: flow_layout.png

   The logic after the kit's OpenROAD flow (203 um by 203 um, about 800 cells), from ``make flow`` on
   the tree of commit 36384b7.

