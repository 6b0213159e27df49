Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had taken no part in it and worked
concrete cases through it with small numerical models of the bench pulser. Each finding below has the
failing case they showed, its severity, the fix taken into the plan, and the test or run that covers it.
Where that test belongs to later work it is named as such, and the item stands in ``signoff/pending``.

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
       datasheet states the Q condition. The model will carry the C0 and motional state frame to frame.
     - ``calibrate`` fires the final code alone after the search and prints ``alone_minus_ninth_v``
       at every corner. The frame-by-frame model is later work (pending ``model``).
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
     - The string has 100 taps (0.592 to 0.988 V) behind a 7-bit select, and the pins select tap
       ``trim + 20``, so no sum wraps.
     - ``tests/rtl/tb_trim.sv`` with trims 0, 7, 56 and 63 on both windows. The block run
       ``bench/ref_taps.sp`` measures taps 0, 52 and 99.
   * - R5
     - After a long power-down the hold capacitor sits at a rail, and with a 173 ns time constant vth is
       still 2.5 mV off at 1 us at the slow corner.
     - medium to high
     - vth must settle a full step from 0 V or 1.0 V to 0.3 mV within 1 us at the slow corner. Kickback
       is systematic and absorbed by the trim.
     - ``wakeup`` starts from a hold at 0 V and at 1.0 V at every corner.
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
     - ``ref_en`` rises 45 clocks before the strobe, during the charge for long codes, and falls after
       the decision.
     - ``wakeup`` and ``current`` run the operating frame of the logic. ``tests/rtl/tb_operate.sv``
       checks the 45-clock lead for short and long codes.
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
     - The model computes the trim with the top capacitor at both ends at every corner. This is later
       work (pending ``model``).
   * - R10
     - Plain inverter taps near 3.9 ns at the fast corner leave an 8.3 ns gap from tap 3 to the next
       coarse code, 0.46 V at 56 mV/ns.
     - medium
     - The tap spread is measured at every corner and both temperature ends. Stages whose current is
       set from the reference string are the fallback if the model's levels row needs them.
     - A delay-line block run at every corner and at 0 and 70 C, and the model's levels row. Both are
       later work (pending ``delay_taps`` and ``ampcal:spec:levels_error``).
