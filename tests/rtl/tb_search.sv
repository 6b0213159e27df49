// Normal search with a bounded level, answered early and exactly at the sample edge.
`timescale 1ns/1ps

module tb_search;

  `include "harness.svh"

  task automatic set_targets;
    pulser.target[4] = 200;
    pulser.target[3] = 253;  // past the 30 V charge of coarse 50 plus 12, so the bound stops it at coarse 62
    pulser.target[2] = 150;
    pulser.target[1] = 97;
    pulser.target[0] = 41;
  endtask

  initial begin
    // ANSWER A FEW NS AFTER THE STROBE
    set_targets();
    trim = 6'd0;
    calibrate();
    check(expect_code[4] == 200 && expect_code[3] == 251 && expect_code[2] == 150
          && expect_code[1] == 97 && expect_code[0] == 41,
          $sformatf("reference codes %0d %0d %0d %0d %0d", expect_code[4], expect_code[3],
                    expect_code[2], expect_code[1], expect_code[0]));
    check(pulser.pulses == expect_pulses,
          $sformatf("%0d calibration pulses, expected %0d", pulser.pulses, expect_pulses));
    fire_all();
    check(!range_err, "range_err after a clean search");

    // ANSWER ONLY IN THE CLOCK BEFORE THE SAMPLE EDGE
    // A sample taken at any other edge sees valid low, which changes the codes.
    pulser.late_answer = 1'b1;
    pulser.pulses = 0;
    trim = 6'd45;
    calibrate();
    check(pulser.pulses == expect_pulses,
          $sformatf("%0d calibration pulses, expected %0d", pulser.pulses, expect_pulses));
    fire_all();
    check(!range_err && !drift_hi, "range_err and drift_hi after the late-answer search");

    summary();
  end

endmodule
