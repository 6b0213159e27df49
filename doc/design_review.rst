Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had taken no part in it and worked
concrete cases through it with small numerical models of the bench pulser. Each finding below has the
failing case they showed, its severity, the fix taken into the plan, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A motional branch of 200 ohm and 160 uH (decay 1.45 us) still carries 6 to 14 mA at the next frame,
       so the 30 V search ends 8 codes high and the ninth pulse holds 29.1 V, while the same code fired
       alone holds 31.0 V.
     - high
     - The bench transducer is a backed element in tissue (1.2 kohm, Q of 2, decay 0.27 us). The
       datasheet states the Q condition. The model carries the C0 and motional state frame to frame.
     - ``calibrate`` fires the final code alone after the search and prints ``alone_minus_ninth_v``
       at every corner. The model (``model/plant.py``) runs the 40 search frames on one transducer
       state, with the inductor's hold and drain after each frame carried into the next charge, and
       ``tests/test_model.py`` checks that a frame after another differs from one alone.
       The own row ``model_frames`` holds the model within 20 mV of the transistors on every one of
       ``calibrate``'s nine frames at every corner.
   * - R2
     - A reset during the first 30 V trial at 4.2 V leaves the transducer at 35.5 V, the restarted
       search keeps the top bit, and the next dump pulls att to -0.95 V.
     - high
     - ``dump`` and ``att_rst`` are asserted asynchronously in reset and between frames, and released
       at clock 4 of each frame.
     - The logic test ``tests/rtl/tb_reset.sv`` resets during a charge. ``make reset-run`` resets the
       transistor circuit during the first 30 V charge in the failing case, and its result is kept in
       the design notes.
   * - R3
     - At 4.2 V with L and C0 at -20% the 10 V level may hold 9.6 V, and a -4% lower window then sets
       ``drift_lo`` with no drift.
     - medium
     - The lower window is wider by one worst fine step: 17, 14, 13, 12 and 11 trim steps for 10 to
       30 V. The upper window stays at 8 steps.
     - ``startup`` fires operating pulses at 10 V and 30 V with no drift and with the battery stepped to
       4.2 V and 3.0 V (``drift_errors``). ``tests/rtl/tb_trim.sv`` checks both windows at every level.
   * - R4
     - A part trimmed to 61 needs tap 69 for the +8 window, and a 64-tap select wraps to tap 5.
     - medium
     - The taps run from 0.592 to 0.988 V (k = 0 to 99) behind a 7-bit select, and the pins select tap
       ``trim + 20``, so no sum wraps. Only taps 3 to 91, which the logic can reach, are built.
     - ``tests/rtl/tb_trim.sv`` with trims 0, 7, 56 and 63 on both windows. The block run
       ``bench/ref_taps.sp`` measures taps 3, 52 and 91, the ends and the middle of that range.
   * - R5
     - After a long power-down the hold capacitor sits at a rail, and with a 173 ns time constant vth is
       still 2.5 mV off at 1 us at the slow corner.
     - medium to high
     - vth must settle a full step from 0 V or 1.0 V to 0.3 mV within 1 us at the slow corner. Kickback
       is systematic and absorbed by the trim.
     - ``wakeup`` starts from a hold at 0 V and at 1.0 V at every corner. ``ref_wake`` settles taps 3,
       52 and 91 from either rail at every corner (own row ``ref_wake_lead``), and ``make crossed``
       runs it at the nine crossed corners.
   * - R6
     - The decision was to be read 40 ns after the strobe, the same as the comparator's decision time
       at 1 mV, so the SR latch could still hold the previous frame's decision.
     - medium
     - ``dec`` and ``valid`` are read three clocks after the strobe, ``valid`` is required within 30 ns
       at 1 mV at the slow corner, and an invalid decision counts as above.
     - ``decide`` prints ``decide_ns`` at every corner against the row ``decision_time``.
       ``tests/rtl/tb_invalid.sv`` checks that an invalid decision drops the bit.
   * - R7
     - If ``tx_req`` wakes the IP and the frame follows, the strobe comes 0.7 to 1.45 us after the wake,
       so the wake-up row can never read below 1 us.
     - medium
     - ``ref_en`` rises before the strobe, during the charge for long codes, and falls after the
       decision. The lead is ``REF_LEAD_CLOCKS`` in the logic's package, 35 clocks, 32% more than the
       reference's slowest settling from a rail (530 ns at tap 3 and slow_cold).
     - ``wakeup`` and ``current`` run the operating frame of the logic. ``tests/rtl/tb_operate.sv``
       checks the lead for short and long codes. The own row ``ref_wake_lead`` holds the slowest
       settling of ``bench/ref_wake.sp`` (taps 3, 52 and 91 from either rail) to the lead over 1.3 at
       every corner, and ``wakeup`` fails its own row ``wake_threshold`` when the lead is short (R26).
   * - R8
     - At the planned 3 us of circuit time a minute, ``startup`` would take 27 minutes and a 100 us
       ``current`` run 33 minutes.
     - medium
     - The first whole-circuit run measures the rate, ``current`` takes one active frame and a short
       idle transient, operating pulses are 10 us apart, and long benches get explicit minutes.
     - The README records the measured rate and CI's wall time.
   * - R9
     - cmim at -10% with a +5% top capacitor moves the 30 V ratio by +17%, past the pins' +15.5%.
     - medium
     - The top capacitor is 2 pF +-2.5% (C0G), which keeps the ratio within +14.7% and -11.9%.
     - The bench ``model`` finds the production trim with the top capacitor at -2.5% and +2.5% at every
       corner and runs every level with it (row ``levels_error``).
   * - R10
     - Plain inverter taps near 3.9 ns at the fast corner leave an 8.3 ns gap from tap 3 to the next
       coarse code, 0.46 V at 56 mV/ns.
     - medium
     - The tap spread is measured at every corner and both temperature ends. Stages whose current is
       set from the reference string are the fallback if the model's levels row needs them.
     - ``delay_taps`` at every corner and at 0 and 70 C (own row ``fine_step``), after the trim of R11.
       The bench ``model`` takes the delay steps at the found trim at every corner into the levels row.

The corners and drawn-core step was reviewed the same way before it was built, by reading the landed
circuit and the plan for the step. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Starved stages whose step follows R·C·VDD still spread 1.83:1 over the crossed corners (ss, 1.08 V,
       0 C with bcs passives against ff, 1.32 V, 70 C with wcs passives), against a window of 1.54:1 for
       monotonic steps of at most 7 ns. At the fast crossing tap 3 lands past the next coarse code.
     - high
     - The delay line has a 4-bit bias trim. The settle frame after reset finds it by sampling tap 4 with
       a kit flop clocked one clock period after ``stop``, and the trim is then held like the codes.
     - ``delay_taps`` runs the same trim search and prints the steps at the found trim, at every corner
       and at 0 and 70 C (own row ``fine_step``, gating). ``make crossed`` runs it at the crossed corners
       (crossed-corners note). ``tests/rtl/tb_delay_trim.sv`` checks the search at both ends of its range.
   * - R12
     - A dump hold inside the first search frame keeps bit 7 of the 30 V search on a shorted transducer.
       Skipping the first frame caps the code at 127, and a 41st frame moves ``cal_done``.
     - high
     - A settle frame of 100 clocks after reset keeps ``dump`` and ``att_rst`` asserted and hosts the
       delay trim search. One package of frame counts serves the logic, its testbenches and the benches.
     - ``make reset-run`` (residual on the transducer when the first search frame releases ``dump``).
       ``tests/rtl/tb_delay_trim.sv`` resets inside the settle frame, ``tests/rtl/tb_reset.sv`` inside a
       charge, and every testbench checks ``cal_done`` after 41 frames.
   * - R13
     - No existing signal could enable the delay line's bias in time: ``ref_en`` rises inside the charge
       for long codes, and ``run`` leaves 80 ns before ``stop`` at coarse code 4.
     - medium
     - ``delay_en`` is high through the calibration and from clock 0 of each operating frame, 21 clocks
       (``DELAY_WAIT_CLOCKS``) before ``run``. While it is low the bias draws no current and the stages
       rest at fixed levels.
     - ``delay_wake`` starts the bias cold and raises ``run`` 420 ns later at every corner. ``current``
       runs an operating frame with the bias. ``tests/rtl/harness.svh`` checks the enable's edges in
       every operating frame.
   * - R14
     - ``startup`` alone took 29 minutes, and the settle frame, the bias and the drawn core's
       configuration would have added more, for 45 to 50 minutes of CI.
     - medium
     - The lock lists ``startup``'s rows first, the two configurations run side by side, the production
       trim run skips the settle frame, and the drift pulses of ``startup`` are 5 us apart.
     - CI wall time recorded in the README, and ``ci_time`` in ``signoff/pending`` while it exceeds the
       aim. ``make rate`` measures the whole circuit's time points side by side, and ``make
       accuracy-check`` guards the solver option that halved them.
   * - R15
     - With a two-flop synchroniser ``level`` was read two or three clocks after the request, so a host
       that changed it one clock after a one-clock request got the new level.
     - low
     - ``tx_req`` passes two flops, ``level`` is held from the edge that first samples the request, and a
       request must last two clocks (datasheet condition).
     - ``tests/rtl/tb_request.sv`` raises ``tx_req`` at 40 phases of the clock and moves ``level`` as soon
       as the request ends.
   * - R16
     - At 3.0 V with L and C0 at +20% the 30 V level needs about 1360 ns of charge, while code 255 gives
       about 1275 ns, so the search ends on 255 with ``range_err`` and the level holds about 28.7 V.
     - high
     - The 30 V charge starts 12 clocks later than its coarse code says (window 240 to 1515 ns), and the
       coarse bound compares charge times rather than codes.
     - ``make weak-30v`` runs the 30 V search on transistors in that case (result in the design notes).
       ``tests/rtl/tb_search.sv`` checks the bound against the 30 V charge time. The bench ``model``
       runs the 30 V search at 3.0 V with L and C0 at +20% at every corner and counts range errors, and
       the logic testbench has a case at that end.
   * - R22
     - After the bench core's rebuild la carries 20 pF and the body junctions, about 28 pF at the battery
       voltage, so la rises by only 35 mV per mA of residual in the nanosecond before the recycle sense
       is strobed, and the smallest residual read as flowing is about 10 mA against a 0 to 5 mA row.
     - high
     - la's capacitance is stated in the bench core with its reason: 5 pF of wiring and switch overlap
       and the two body junctions of 5 pF at zero bias, about 12 pF at the battery voltage. The sense's
       threshold, divider and strobe delay are chosen from it when the sense is built.
     - Not built yet. The test comes with the recycle sense: a deck of the core alone ending ``rec`` at 2
       to 10 mA at 3.0 and 4.2 V with 8 and 12 uH, then the recycle bench's residual row.
   * - R23
     - With la released at ``dump``, the motional branch still carried over at the weak end: at code 235
       ``dump`` lasts 220 ns against the branch's 267 ns decay, and the frame after trial 240 was 55 to
       57 mV off the same code from rest.
     - medium
     - The bench core's transducer short is on with ``chg`` or ``dump``, and holds about 40 ns past the
       fall of ``dump`` so that it overlaps the clock before ``chg`` rises. tx is released as the
       transfer begins.
     - The bench ``weak30`` runs the 30 V search at 3.0 V with L and C0 at +20% in CI at tt, with own
       rows on the code fired alone minus the ninth frame (50 mV), on ``range_err`` and on the model's
       per-frame difference (20 mV). ``calibrate``'s own row ``alone_minus_ninth`` holds the same 50 mV
       at every corner. ``make pulser-rest`` fires the weak end's code pairs on the core alone at 0, 27
       and 70 C (design notes, The pulser at rest between frames).
   * - R24
     - The solver's accuracy check used nominal L, C0 and 3.6 V, where the rebuilt core is within 5 uA of
       zero at every next charge. At the weak end the drain still rings at the next charge 140 to 240 ns
       after ``dump``, and 35 uA there fills the check's 2 mV unseen.
     - medium
     - ``make accuracy-check`` adds two-frame decks at the weak end (3.0 V, L and C0 at +20%), 235 twice
       and 240 then 232, at tt, slow_cold and fast_hot, and compares the held voltages (2 mV) and the
       inductor current as the next charge starts (35 uA) between the default and chgtol at 0.1 pC. The
       30 V search runs at the same three corners.
     - ``make accuracy-check`` on commit 99ff2c0: the pairs held within 1.71 mV and
       0.57 uA at all three corners, but the 30 V search at fast_hot moved frame 8 by 2.57 mV, so the
       whole circuit keeps the default (design notes, Whole-circuit rate through the rebuilt core).
   * - R25
     - The plan's duty condition (inductor within 1 mA of zero 240 ns after ``dump``) let a leftover
       move the next 30 V pulse by 57 to 75 mV, and 240 ns holds only at coarse code 58.
     - low
     - The datasheet's condition is the inductor within 0.5 mA of zero 160 ns after ``dump`` (coarse
       code 62) and the transducer held at ground until the transfer.
     - ``make pulser-rest`` fires 235 twice, 240 then 232, 248 then 244 and 255 twice at the weak end at
       0, 27 and 70 C, and prints the inductor current 160 ns after ``dump`` and at the next charge. The
       datasheet takes its figures from that run.

   * - R26
     - ``wakeup`` counted from ``ref_en``, which the logic raises a fixed 35 clocks before the strobe, and
       took the later of the strobe and vth's settling, extrapolated when vth had not settled. It woke
       only trim 32's taps, so a lead cut to 15 clocks still passed every row although tap 3 needs
       530 ns from 1.0 V at slow_cold. Counted from ``delay_en`` less the charge, the frame read about
       912 ns, because the delay line waited 31 clocks for a bias that settles in 40 ns.
     - medium
     - ``wakeup`` also wakes tap 3 (trim 0, 10 V lower window) from 1.0 V and tap 91 (trim 63, upper
       window) from 0 V, counts from the first of ``delay_en`` and ``ref_en`` to the valid decision less
       the charge, and reads vth against its tap 1 ns before the strobe. ``run`` now rises 21 clocks
       after ``delay_en`` (``DELAY_WAIT_CLOCKS``), the least that gives ``ref_en`` its lead from clock 0
       when the charge has no clocks.
     - ``wakeup`` at every corner, with the own row ``wake_threshold`` (vth within 0.3 mV of its tap at
       the strobe). A scratch copy with the lead at 15 clocks failed that row at slow_cold (design
       notes, Wake-up from power-down). ``delay_wake`` raises ``run`` 420 ns after ``delay_en``.
   * - R27
     - ``offset``, ``decide``, ``noise`` and the model's offset runs drove inn through 27 kohm and 4 pF,
       the plan's first estimate, while the built reference holds vth on its 1.5 pF hold capacitor
       behind 12.6 kohm at tap 52 (tt), so each kick on the real node is larger than the compensation
       was centred on. ``decide`` applied its 1 mV about zero rather than about the trip point, and no
       row judged its decisions.
     - medium-low
     - Every comparator bench and the model's offset runs drive inn through two sections of kit rppd and
       cmim fitted to the string schematic's impedance at vth at tap 52. ``decide`` finds the trip point
       first and overdrives 1 mV either way about it. The kickback compensation stays at 9.3 fF, because
       the extreme corners still sit about zero.
     - ``decide`` at every corner with the own row ``decide_wrong`` (no wrong or invalid decision),
       ``offset`` and the model bench's offset samples on the same network, and a unit test that the
       decks and the model share it (design notes, Comparator benches on the reference's output).
   * - R28
     - ``startup``'s 30 V drift pulses at 4.2 and 3.0 V hold about 35 and 25.7 V against windows at
       31.2 and 28.35 V, so an upper window of 20 steps instead of 8 would give the same flags.
     - low
     - None yet. Transistor pulses near the window edges come with the recycle's operating tests,
       which fire pulses at controlled amplitudes. Until then the window arithmetic is checked by the
       logic's tests and the taps by ``ref_taps``.
     - ``tests/rtl/tb_trim.sv`` checks the upper and lower window taps at every level for trims 0, 7,
       56 and 63, and ``tests/rtl/tb_operate.sv`` the flags on both sides of the 25 V windows. The model's
       block runs and ``make crossed`` run ``ref_taps``.

Findings R17 to R21 (the energy recycle) join the table with the parts that they guard, which are not
built yet. ``signoff/pending`` lists them.
