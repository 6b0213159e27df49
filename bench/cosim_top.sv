// Bench top for ngspice's d_cosim: the 50 MHz clock and reset beside the search logic, with its bench variants.
`timescale 1ns/1ps

module cosim_top #(
  parameter int VARIANT    = 0,            // 0 search logic, 1 30 V frame after the search, 2 stored codes loaded, 3 settle frame skipped
  parameter int ALONE_CODE = -1,           // variant 1: 0..255 fires this code alone, with no search before it
  parameter int NEXT_CODE  = -1,           // variant 1 with ALONE_CODE: 0..255 fires this code in the next frame
  parameter int CODE       = 180,          // variant 2: stored for every level
  parameter logic [3:0] DELAY_TRIM = 4'd8, // variants 2 and 3: as if the settle frame had found it
  parameter logic [4:0] LOWER_NEXT = 5'd0, // variant 2: levels whose first pulse takes the lower window
  parameter int RESET_AGAIN_NS = 0         // a second 50 ns reset at this time, for the reset-during-charge run
) (
  input  logic [5:0] trim,
  input  logic [2:0] level,
  input  logic       tx_req,
  input  logic       dec,
  input  logic       valid,
  input  logic       late,
  output logic       run,
  output logic       stop,
  output logic [1:0] fine_sel,
  output logic       sel15,
  output logic       sel20,
  output logic       sel25,
  output logic       sel30,
  output logic       att_rst,
  output logic       strobe,
  output logic [6:0] trim_sel,
  output logic       ref_en,
  output logic       dump,
  output logic       busy,
  output logic       cal_done,
  output logic       range_err,
  output logic       drift_hi,
  output logic       drift_lo,
  output logic       delay_en,
  output logic [3:0] delay_trim
);

  import ampcal_pkg::*;

  localparam bit FRAMES30    = VARIANT == 1;
  localparam bit PRESET      = VARIANT == 2;
  localparam bit SKIP_SETTLE = VARIANT == 3;

  // Clock and reset are made here, inside the logic simulator. Fed from ngspice, an edge was handed to
  // Icarus again whenever ngspice rejected a step after it: the logic counted an extra clock, and a
  // second reset edge undid the stored codes.
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #10 clk = !clk;
  initial begin
    #100 rst_n = 1'b1;
    if (RESET_AGAIN_NS > 100) begin
      #(RESET_AGAIN_NS - 100) rst_n = 1'b0;
      #50 rst_n = 1'b1;
    end
  end

  // SEARCH LOGIC
  // The frame outputs pass through the 30 V frame below; every other port is the logic's own.
  logic       ctrl_run, ctrl_stop, ctrl_att_rst, ctrl_strobe, ctrl_dump;
  logic [1:0] ctrl_fine_sel;
  logic [3:0] ctrl_sel;

  ampcal_ctrl ctrl (
    .run(ctrl_run), .stop(ctrl_stop), .fine_sel(ctrl_fine_sel), .att_rst(ctrl_att_rst), .strobe(ctrl_strobe),
    .dump(ctrl_dump), .sel15(ctrl_sel[0]), .sel20(ctrl_sel[1]), .sel25(ctrl_sel[2]), .sel30(ctrl_sel[3]), .*
  );

  // STATE DEPOSITED AT RESET RELEASE
  // Written between reset release and the first clock. The preset stands for a finished power-up search,
  // for the operating benches. The production trim run skips the settle frame, because the tester holds
  // the transducer and the fine taps are not used.
  initial begin
    if (PRESET || SKIP_SETTLE) begin
      @(posedge rst_n);
      #1;
      ctrl.settling   = 1'b0;
      ctrl.delay_trim = DELAY_TRIM;
      if (PRESET) begin
        for (int index = 0; index < 5; index++) ctrl.codes[index] = CODE[7:0];
        ctrl.lower_next = LOWER_NEXT;
        ctrl.delay_en = 1'b0;
        ctrl.mode     = ctrl.IDLE;
        ctrl.cal_done = 1'b1;
        ctrl.busy     = 1'b0;
        ctrl.ref_en   = 1'b0;
      end
    end
  end

  // 30 V FRAME OF THE FINAL CODE
  // One more frame of the 30 V level's final code, after its search or alone, and a chosen code in the frame
  // after the one fired alone. It follows the logic's own frame counter, so it has the timing of a search
  // frame, and the settle frame runs first in every case.
  logic own_run = 1'b0, own_stop = 1'b0, own_strobe = 1'b0, own_release = 1'b0;
  wire       alone  = FRAMES30 && ALONE_CODE >= 0;
  wire       next   = alone && NEXT_CODE >= 0 && ctrl.cal_level == 3'd4 && ctrl.bit_index == 3'd6;
  wire [7:0] code   = alone ? (next ? 8'(NEXT_CODE) : 8'(ALONE_CODE)) : ctrl.codes[4];
  wire [6:0] coarse = {1'b0, code[7:2]} + 7'(WINDOW30_START);
  wire       own    = FRAMES30 && !ctrl.settling
                      && (alone ? (ctrl.cal_level == 3'd4 && ctrl.bit_index == 3'd7 || next)
                                : (ctrl.cal_level == 3'd3 && ctrl.bit_index == 3'd7));
  wire [6:0] count  = ctrl.clock_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {own_run, own_stop, own_strobe, own_release} <= '0;
    end else if (own) begin
      if (count == 7'd4) own_release <= 1'b1;
      if (count == 7'd5) own_run <= 1'b1;
      if (count == 7'd5 + coarse) own_stop <= 1'b1;
      if (count == 7'd19 + coarse) own_strobe <= 1'b1;
      if (count == 7'd23 + coarse) {own_run, own_stop, own_strobe, own_release} <= '0;
    end
  end

  // After the search the wrapper's frame takes over; a code fired alone keeps the search quiet.
  wire mine  = own || own_release;
  wire quiet = alone && !ctrl.settling;
  assign run      = mine ? own_run : (quiet ? 1'b0 : ctrl_run);
  assign stop     = mine ? own_stop : (quiet ? 1'b0 : ctrl_stop);
  assign strobe   = mine ? own_strobe : (quiet ? 1'b0 : ctrl_strobe);
  assign att_rst  = mine ? !own_release : (alone ? 1'b1 : ctrl_att_rst);
  assign dump     = mine ? !own_release : (alone ? 1'b1 : ctrl_dump);
  assign fine_sel = mine ? code[1:0] : ctrl_fine_sel;
  assign {sel30, sel25, sel20, sel15} = mine ? 4'b1111 : ctrl_sel;

  // FRAME REPORT
  // Every strobe of a charge is printed with its level, code and decision, so a long run shows its progress.
  int   clocks_from_run = 0;
  int   charge_clocks   = 0;
  int   to_sample       = -1;
  int   volts;
  logic stop_before     = 1'b0;
  logic strobe_before   = 1'b0;

  always @(posedge clk) begin
    clocks_from_run <= run ? clocks_from_run + 1 : 0;
    stop_before     <= stop;
    strobe_before   <= strobe;
    if (stop && !stop_before) charge_clocks <= clocks_from_run;
    if (strobe && !strobe_before && run) to_sample <= 3;
    else if (to_sample > 0) to_sample <= to_sample - 1;
    if (to_sample == 1) begin
      volts = 10 + 5 * (sel15 + sel20 + sel25 + sel30);
      $display("frame at %0.3f us: %0d V, code %0d, %0s", $realtime / 1000.0, volts,
               4 * (charge_clocks - (sel30 ? WINDOW30_START : 0)) + fine_sel,
               (valid && !dec) ? "below" : (valid ? "above" : "not valid"));
      $fflush;
    end
  end

endmodule
