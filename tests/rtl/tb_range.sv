// Range errors from a level that ends at 255, one that ends at 0, and requests above level 4.
`timescale 1ns/1ps

module tb_range;

  `include "harness.svh"

  int code;

  // Requests a level that does not exist and checks that no frame follows.
  task automatic request_missing(input int lvl);
    int pulses_before;
    pulses_before = pulser.pulses;
    clear_events();
    request(lvl);
    repeat (150) @(negedge clk);
    check(event_count() == 0 && pulser.pulses == pulses_before,
          $sformatf("level %0d request: %0d output edges, %0d strobes", lvl, event_count(),
                    pulser.pulses - pulses_before));
    check(range_err, $sformatf("range_err after a level %0d request", lvl));
  endtask

  initial begin
    trim = 6'd25;

    // LEVEL 4 ENDS AT 255
    pulser.target[4] = 300;
    pulser.target[3] = 180;
    pulser.target[2] = 130;
    pulser.target[1] = 80;
    pulser.target[0] = 30;
    calibrate();
    check(expect_code[4] == 255, $sformatf("reference level 4 code %0d", expect_code[4]));
    check(range_err, "range_err after level 4 ends at 255");
    fire_all();
    check(range_err, "range_err holds through operating pulses");

    // LEVEL 2 ENDS AT 0
    pulser.target[4] = 180;
    pulser.target[3] = 120;
    pulser.target[2] = 0;
    pulser.target[1] = 50;
    pulser.target[0] = 1;
    calibrate();
    check(expect_code[2] == 0 && expect_code[1] == 3 && expect_code[0] == 1,
          $sformatf("reference codes of levels 2..0: %0d %0d %0d", expect_code[2], expect_code[1], expect_code[0]));
    check(range_err, "range_err after level 2 ends at 0");
    fire_all();

    // LEVELS ABOVE 4
    pulser.target[4] = 180;
    pulser.target[3] = 120;
    pulser.target[2] = 90;
    pulser.target[1] = 50;
    pulser.target[0] = 20;
    for (int missing = 5; missing < 8; missing++) begin
      calibrate();
      check(!range_err, "range_err after a clean search");
      request_missing(missing);
      fire(3, code);
      check(range_err, "range_err holds through an operating pulse");
    end

    summary();
  end

endmodule
