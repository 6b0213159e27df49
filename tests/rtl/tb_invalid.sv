// Decisions left invalid at the sample count as above.
`timescale 1ns/1ps

module tb_invalid;

  `include "harness.svh"

  int code;

  initial begin
    pulser.target[4] = 200;
    pulser.target[3] = 160;
    pulser.target[2] = 120;
    pulser.target[1] = 90;
    pulser.target[0] = 41;
    trim = 6'd30;

    // FIRST TRIAL OF LEVEL 4
    // 128 is below 200 but answers invalid, so bit 7 is dropped and the rest is kept.
    pulser.invalid_level = 4;
    pulser.invalid_code  = 128;
    calibrate();
    check(expect_code[4] == 127, $sformatf("reference level 4 code %0d", expect_code[4]));
    pulser.invalid_level = -1;
    fire_all();

    // LAST TRIAL OF LEVEL 0
    pulser.invalid_level = 0;
    pulser.invalid_code  = 41;
    calibrate();
    check(expect_code[0] == 40, $sformatf("reference level 0 code %0d", expect_code[0]));
    pulser.invalid_level = -1;
    fire_all();

    // OPERATING PULSES
    // The level 2 threshold is raised by 20 codes, so every valid answer is below.
    // An invalid answer must still read as above on both signs.
    pulser.drift[2] = 20;
    fire(2, code);
    check(drift_lo, "drift_lo after a valid - pulse below the window");
    pulser.invalid_level = 2;
    pulser.invalid_code  = expect_code[2];
    fire(2, code);
    check(drift_hi, "drift_hi after an invalid + pulse");
    fire(2, code);
    check(!drift_lo, "drift_lo after an invalid - pulse");
    pulser.invalid_level = -1;
    pulser.drift[2] = 0;
    fire(2, code);
    fire(2, code);
    check(!drift_hi && !drift_lo, "drift flags after valid pulses in the window");

    summary();
  end

endmodule
