// Operating pulses: ignored requests, frame timing for short and long codes, drift flags.
`timescale 1ns/1ps

module tb_operate;

  `include "harness.svh"

  int code;
  int pulses_before;

  // Raises tx_req at a given edge of the search for a few clocks.
  task automatic poke(input int at_edge, input int lvl, input int width);
    while (edges < at_edge) @(negedge clk);
    level  = lvl;
    tx_req = 1'b1;
    repeat (width) @(negedge clk);
    tx_req = 1'b0;
  endtask

  initial begin
    pulser.target[4] = 254;  // coarse 63, the longest charge
    pulser.target[3] = 180;
    pulser.target[2] = 120;
    pulser.target[1] = 60;
    pulser.target[0] = 2;    // coarse 0, the shortest charge
    trim = 6'd20;

    // REQUESTS DURING THE SEARCH
    // The last request stays high across cal_done and must not fire either.
    fork
      calibrate();
      begin
        poke(0, 4, 1);
        poke(7, 2, 3);
        poke(230, 5, 1);
        poke(1210, 0, 20);
        poke(2050, 6, 2);
        poke(3300, 3, 1);
        while (edges < CAL_EDGES - 10) @(negedge clk);
        level  = 1;
        tx_req = 1'b1;
      end
    join
    check(expect_code[4] >> 2 == 63 && expect_code[0] >> 2 == 0,
          $sformatf("reference codes %0d and %0d", expect_code[4], expect_code[0]));
    check(pulser.pulses == expect_pulses,
          $sformatf("%0d strobes in the search, expected %0d", pulser.pulses, expect_pulses));
    clear_events();
    pulses_before = pulser.pulses;
    repeat (200) @(negedge clk);
    check(event_count() == 0 && pulser.pulses == pulses_before && !range_err,
          "request held across cal_done fires nothing");
    tx_req = 1'b0;

    // SHORT AND LONG CODES
    fire(0, code);
    fire(4, code);
    fire(0, code);
    fire(4, code);
    fire_all();

    // SAMPLE EXACTLY 3 CLOCKS AFTER THE STROBE
    pulser.late_answer = 1'b1;
    fire_all();
    fire_all();
    check(!drift_hi && !drift_lo, "drift flags with answers only at the sample edge");
    pulser.late_answer = 1'b0;

    // REQUESTS DURING A PULSE
    // Level 4 is requested, then level and tx_req change while its frame runs.
    pulses_before = pulser.pulses;
    request(4);
    level = 1;
    repeat (10) @(negedge clk);
    request(2);
    while (!strobe) @(negedge clk);
    request(0);
    check(busy, "frame still running at the last request");
    level  = 3;
    tx_req = 1'b1;  // stays high across the end of the frame, so no edge
    while (busy) @(negedge clk);
    repeat (150) @(negedge clk);
    tx_req = 1'b0;
    check(pulser.pulses == pulses_before + 1 && pulser.pulse_level == 4 && pulser.code == expect_code[4],
          $sformatf("requests during a pulse: %0d strobes, last level %0d, code %0d",
                    pulser.pulses - pulses_before, pulser.pulse_level, pulser.code));
    lower_next[4] = !lower_next[4];

    // DRIFT FLAGS
    // Level 3 is shifted by -10 codes (drifted up) and then by +20 codes (drifted down).
    if (lower_next[3]) fire(3, code);
    pulser.drift[3] = -10;
    fire(3, code);
    check(drift_hi, "drift_hi after a + pulse above the window");
    fire(3, code);
    check(drift_hi && !drift_lo, "- pulse above the lower edge leaves drift_hi and clears drift_lo");
    pulser.drift[3] = 20;
    fire(3, code);
    check(!drift_hi && !drift_lo, "+ pulse below the upper edge clears drift_hi");
    fire(3, code);
    check(drift_lo, "drift_lo after a - pulse below the window");
    fire(4, code);
    check(drift_lo, "drift_lo holds through a level 4 pulse");
    pulser.drift[3] = 0;

    // CODES UNCHANGED
    fire_all();
    fire_all();

    summary();
  end

endmodule
