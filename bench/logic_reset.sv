// Reset held with the inputs at several patterns and released at eight phases of the clock, every output bit watched for X and Z.
`timescale 1ns/1ps

module logic_reset;

  import ampcal_pkg::*;

  localparam int PHASES       = 8;
  localparam int PATTERNS     = 4;
  localparam int RESET_CLOCKS = 6;
  localparam int REQUESTS     = 8;
  localparam int REQUEST_GAP  = 140;  // clocks, longer than the longest operating frame
  localparam int OUTPUT_BITS  = 29;

  // DUT
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic [5:0] trim   = '0;
  logic [2:0] level  = '0;
  logic       tx_req = 1'b0;
  logic       dec    = 1'b0;
  logic       valid  = 1'b0;
  logic       late   = 1'b0;
  logic       run;
  logic       stop;
  logic [1:0] fine_sel;
  logic       sel15;
  logic       sel20;
  logic       sel25;
  logic       sel30;
  logic       att_rst;
  logic       strobe;
  logic [6:0] trim_sel;
  logic       ref_en;
  logic       dump;
  logic       busy;
  logic       cal_done;
  logic       range_err;
  logic       drift_hi;
  logic       drift_lo;
  logic       delay_en;
  logic [3:0] delay_trim;

  always #10 clk = ~clk;

  ampcal_ctrl dut (.*);

  // WATCHED BITS
  // Every output bit of the controller is counted, 29 in all.
  logic [OUTPUT_BITS-1:0] outputs;
  string                  bit_name [OUTPUT_BITS];

  assign outputs = {run, stop, fine_sel, sel15, sel20, sel25, sel30, att_rst, strobe, trim_sel,
                    ref_en, dump, busy, cal_done, range_err, drift_hi, drift_lo, delay_en, delay_trim};

  task automatic name_bits;
    int position;
    position = OUTPUT_BITS;
    foreach (bit_name[i]) bit_name[i] = "";
    name_port("run", 1, position);
    name_port("stop", 1, position);
    name_port("fine_sel", 2, position);
    name_port("sel15", 1, position);
    name_port("sel20", 1, position);
    name_port("sel25", 1, position);
    name_port("sel30", 1, position);
    name_port("att_rst", 1, position);
    name_port("strobe", 1, position);
    name_port("trim_sel", 7, position);
    name_port("ref_en", 1, position);
    name_port("dump", 1, position);
    name_port("busy", 1, position);
    name_port("cal_done", 1, position);
    name_port("range_err", 1, position);
    name_port("drift_hi", 1, position);
    name_port("drift_lo", 1, position);
    name_port("delay_en", 1, position);
    name_port("delay_trim", 4, position);
    if (position != 0) $fatal(1, "output map covers %0d of %0d bits", OUTPUT_BITS - position, OUTPUT_BITS);
  endtask

  task automatic name_port(input string port, input int width, inout int position);
    for (int b = width - 1; b >= 0; b--) begin
      position--;
      bit_name[position] = (width == 1) ? port : $sformatf("%s[%0d]", port, b);
    end
  endtask

  // X AND Z WATCH
  // A bit counts once per run when it is X or Z at any look from reset assertion to the end of the run.
  bit                     watching = 1'b0;
  logic [OUTPUT_BITS-1:0] seen_unknown;

  task automatic look;
    if ($isunknown(outputs))
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
  endtask

  always @(negedge clk) if (watching) look();
  always @(posedge clk) if (watching) #1 look();

  // INPUT PATTERNS
  string pattern_name [PATTERNS] = '{"low", "high", "mixed", "toggling"};
  int    pattern;
  int    clock_index;
  logic [15:0] lfsr;

  // Inputs move at falling edges, away from the sampling edge.
  task automatic drive_reset_inputs;
    case (pattern)
      0: {trim, level, tx_req, dec, valid, late} = '0;
      1: {trim, level, tx_req, dec, valid, late} = '1;
      2: {trim, level, tx_req, dec, valid, late} = {6'b101010, 3'b101, 1'b0, 1'b1, 1'b0, 1'b1};
      default: {trim, level, tx_req, dec, valid, late} = {clock_index[5:0], clock_index[2:0], clock_index[0],
                                                          clock_index[1], !clock_index[0], clock_index[2]};
    endcase
  endtask

  task automatic drive_running_inputs(input int clock);
    lfsr  = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dec   = lfsr[0];
    valid = lfsr[3] | lfsr[7];
    late  = lfsr[5];
    if (pattern == 3) trim = lfsr[11:6];
    if (clock >= FRAME_CLOCKS * (SETTLE_FRAMES + SEARCH_FRAMES) + 20) begin
      tx_req = ((clock % REQUEST_GAP) < 2);
      if ((clock % REQUEST_GAP) == 0) level = 3'((clock / REQUEST_GAP) % 8);
    end else begin
      tx_req = ((clock % 370) < 3);
    end
  endtask

  // ONE RUN
  int total_unknown = 0;
  int runs = 0;

  task automatic reset_run(input int phase, input int pattern_index);
    int    count;
    string names;
    pattern = pattern_index;
    lfsr    = 16'hACE1 ^ 16'(phase * 97 + pattern_index);

    // Assertion falls between the looks, so the first look comes 1 ns after it.
    @(posedge clk);
    #((((phase + 4) % PHASES) * 20.0 / PHASES + 1.25) * 1ns);
    rst_n        = 1'b0;
    seen_unknown = '0;
    #1 watching  = 1'b1;
    look();

    for (clock_index = 0; clock_index < RESET_CLOCKS; clock_index++) begin
      @(negedge clk);
      drive_reset_inputs();
    end

    @(posedge clk);
    #((phase * 20.0 / PHASES) * 1ns);
    rst_n = 1'b1;
    #0 look();

    for (int clock = 0; clock < FRAME_CLOCKS * (SETTLE_FRAMES + SEARCH_FRAMES) + REQUESTS * REQUEST_GAP + 40; clock++) begin
      @(negedge clk);
      drive_running_inputs(clock);
    end
    watching = 1'b0;

    count = 0;
    names = "";
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (seen_unknown[i]) begin
        count++;
        names = {names, " ", bit_name[i]};
      end
    total_unknown += count;
    runs++;
    $display("release at %0.1f ns, inputs %s: %0d unknown output bits%s", phase * 20.0 / PHASES,
             pattern_name[pattern_index], count, names);
  endtask

  initial begin
    name_bits();
    for (int phase = 0; phase < PHASES; phase++)
      for (int p = 0; p < PATTERNS; p++)
        reset_run(phase, p);
    $display("%0d reset runs", runs);
    $display("unknown_outputs = %0d", total_unknown);
    $finish;
  end

endmodule
