// Comparator taps for the trim corners on both alternation signs.
`timescale 1ns/1ps

module tb_trim;

  `include "harness.svh"

  int trims [4] = '{0, 7, 56, 63};
  int code;
  int plus_tap  [5];
  int minus_tap [5];
  int highest_tap = 0;

  always @(trim_sel) if (rst_n && trim_sel > highest_tap) highest_tap = trim_sel;

  initial begin
    pulser.target[4] = 240;
    pulser.target[3] = 190;
    pulser.target[2] = 140;
    pulser.target[1] = 85;
    pulser.target[0] = 33;

    foreach (trims[t]) begin
      trim = trims[t];
      calibrate();

      // ALL "+" PULSES, THEN ALL "-" PULSES
      for (int lvl = 0; lvl < 5; lvl++) begin
        fire(lvl, code);
        plus_tap[lvl] = pulser.tap;
      end
      for (int lvl = 0; lvl < 5; lvl++) begin
        fire(lvl, code);
        minus_tap[lvl] = pulser.tap;
      end
      check(!drift_hi && !drift_lo, $sformatf("trim %0d: drift flags in the window", trim));

      // alternation is kept per level
      fire(2, code);
      check(pulser.tap == plus_tap[2], $sformatf("trim %0d: third level 2 pulse uses tap %0d", trim, pulser.tap));
      fire(2, code);
      check(pulser.tap == minus_tap[2], $sformatf("trim %0d: fourth level 2 pulse uses tap %0d", trim, pulser.tap));

      if (trim == 0)
        check(plus_tap[0] == 28 && minus_tap[0] == 3,
              $sformatf("trim 0, level 0: taps %0d and %0d", plus_tap[0], minus_tap[0]));
      if (trim == 63)
        check(plus_tap[4] == 91 && minus_tap[4] == 72,
              $sformatf("trim 63, level 4: taps %0d and %0d", plus_tap[4], minus_tap[4]));
    end

    check(highest_tap <= 99, $sformatf("highest trim_sel %0d", highest_tap));
    summary();
  end

endmodule
