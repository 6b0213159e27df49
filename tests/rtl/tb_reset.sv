// Reset asserted in the middle of a charge, in the search and in an operating pulse.
`timescale 1ns/1ps

module tb_reset;

  `include "harness.svh"

  // Asserts reset a few ns after a clock edge while run is high.
  task automatic reset_during_charge(input string when);
    while (!run) @(negedge clk);
    @(posedge clk);
    #3;
    check(run && !dump && !att_rst, $sformatf("%s: charge in progress before reset", when));
    rst_n = 1'b0;
    #1;
    check(dump && att_rst, $sformatf("%s: dump %b, att_rst %b 1 ns into reset", when, dump, att_rst));
    check(!run && !stop && !strobe && !busy && !cal_done,
          $sformatf("%s: run %b, stop %b, strobe %b, busy %b, cal_done %b 1 ns into reset", when,
                    run, stop, strobe, busy, cal_done));
  endtask

  initial begin
    // FIRST SEARCH, CUT IN LEVEL 3
    pulser.target[4] = 180;
    pulser.target[3] = 140;
    pulser.target[2] = 100;
    pulser.target[1] = 70;
    pulser.target[0] = 30;
    trim = 6'd12;
    predict();
    watch_calibration = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    while (edges < 1200) @(negedge clk);
    reset_during_charge("search at frame 12");

    // RESTARTED SEARCH WITH NEW TARGETS
    pulser.target[4] = 230;
    pulser.target[3] = 190;
    pulser.target[2] = 133;
    pulser.target[1] = 77;
    pulser.target[0] = 19;
    calibrate();
    fire_all();

    // CUT AN OPERATING PULSE OF LEVEL 4
    fire_all();
    request(4);
    reset_during_charge("operating pulse");
    pulser.target[4] = 250;
    pulser.target[0] = 5;
    calibrate();
    fire_all();

    summary();
  end

endmodule
