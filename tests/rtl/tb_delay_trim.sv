// Delay-line trim search in the settle frame, at both ends of its range, and a reset inside it.
`timescale 1ns/1ps

module tb_delay_trim;

  `include "harness.svh"

  int needs [6] = '{0, 1, 5, 9, 15, 16};
  int code;

  initial begin
    pulser.target[4] = 170;
    pulser.target[3] = 150;
    pulser.target[2] = 110;
    pulser.target[1] = 70;
    pulser.target[0] = 25;
    trim = 6'd32;

    // EVERY END OF THE RANGE
    // A line that keeps up at trim 0 ends on 0; one that never keeps up ends on 15.
    foreach (needs[n]) begin
      pulser.line_trim = needs[n];
      calibrate();
      check(delay_trim == expect_delay_trim && expect_delay_trim == (needs[n] == 0 ? 0 : needs[n] - 1),
            $sformatf("line needing trim %0d: delay_trim %0d, reference %0d", needs[n], delay_trim, expect_delay_trim));
      check(pulser.trim_trials == 4 * (n + 1), $sformatf("%0d trim trials after %0d searches", pulser.trim_trials, n + 1));
      fire_all();
      check(delay_trim == expect_delay_trim, $sformatf("delay_trim %0d held through operating pulses", delay_trim));
    end

    // RESET IN THE SETTLE FRAME
    // Reset lands while the second trial holds stop; the restarted frame runs all four trials again.
    pulser.line_trim = 3;
    predict();
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    while (edges < TRIM_FIRST_STOP + TRIM_SPACING + 2) @(negedge clk);
    check(stop && strobe, "second trim trial running before reset");
    #3 rst_n = 1'b0;
    #1;
    check(dump && att_rst && !stop && !strobe && !run && !delay_en && delay_trim == 4'd8 && !busy,
          $sformatf("1 ns into reset: dump %b att_rst %b stop %b strobe %b run %b delay_en %b delay_trim %0d busy %b",
                    dump, att_rst, stop, strobe, run, delay_en, delay_trim, busy));
    pulser.line_trim = 12;
    calibrate();
    check(delay_trim == 11, $sformatf("restarted settle frame: delay_trim %0d", delay_trim));
    fire_all();

    summary();
  end

endmodule
