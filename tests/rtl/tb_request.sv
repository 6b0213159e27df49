// Transmit requests at every phase of the clock, with level changed as soon as the request ends.
`timescale 1ns/1ps

module tb_request;

  `include "harness.svh"

  int phase_ps;
  int fired_level;

  // Raises tx_req phase_ps after a rising edge for the minimum two clocks, then moves level away.
  task automatic request_at_phase(input int lvl, input int phase_ps, input int other);
    int pulses_before;
    int raised_at;
    int busy_at;
    pulses_before = pulser.pulses;
    @(posedge clk);
    #(phase_ps * 1.0ps);
    level  = lvl;
    tx_req = 1'b1;
    fork
      begin
        #40ns;
        tx_req = 1'b0;
        level  = other;
      end
      begin
        @(posedge clk);
        #1 raised_at = edges - 1;
      end
    join
    for (int clocks = 0; !busy && clocks < 5; clocks++) @(posedge clk);
    #1 busy_at = edges - 1;
    for (int clocks = 0; busy && clocks < 200; clocks++) @(negedge clk);
    repeat (3) @(negedge clk);
    check(pulser.pulses == pulses_before + 1 && pulser.pulse_level == lvl && pulser.code == expect_code[lvl],
          $sformatf("request at %0d ps: %0d strobes, level %0d (asked %0d), code %0d", phase_ps,
                    pulser.pulses - pulses_before, pulser.pulse_level, lvl, pulser.code));
    check(busy_at - raised_at >= 2 && busy_at - raised_at <= 3,
          $sformatf("request at %0d ps: busy %0d clocks after the first edge after it", phase_ps, busy_at - raised_at));
    lower_next[lvl] = !lower_next[lvl];
  endtask

  initial begin
    pulser.target[4] = 190;
    pulser.target[3] = 160;
    pulser.target[2] = 120;
    pulser.target[1] = 80;
    pulser.target[0] = 35;
    trim = 6'd40;
    calibrate();

    // EVERY PHASE, IN 500 PS STEPS
    // Level alternates between 1 and 3 and is moved to 4 the moment tx_req falls.
    for (phase_ps = 0; phase_ps < 20000; phase_ps += 500)
      request_at_phase((phase_ps / 500) % 2 ? 3 : 1, phase_ps, 4);

    // LEVEL CHANGED BY THE HOST ONE CLOCK AFTER THE REQUEST ENDS
    request_at_phase(0, 7000, 2);
    request_at_phase(2, 13000, 0);
    check(!range_err && !drift_hi && !drift_lo, "no flags after the request sweep");

    summary();
  end

endmodule
