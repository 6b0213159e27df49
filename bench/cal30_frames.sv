// Bench wrapper that fires one more frame of the 30 V level's final code, after the search or alone.
`timescale 1ns/1ps

module cal30_frames #(
  parameter int ALONE_CODE = -1  // 0..255 fires this code in the first frame, with no search before it
) (
  input  logic       clk,
  input  logic       rst_n,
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

  logic       ctrl_run, ctrl_stop, ctrl_att_rst, ctrl_strobe, ctrl_dump;
  logic [1:0] ctrl_fine_sel;
  logic [3:0] ctrl_sel;
  logic       own_run, own_stop, own_strobe, own_release;

  ampcal_ctrl ctrl (
    .clk, .rst_n, .trim, .level, .tx_req, .dec, .valid, .late,
    .run(ctrl_run), .stop(ctrl_stop), .fine_sel(ctrl_fine_sel),
    .sel15(ctrl_sel[0]), .sel20(ctrl_sel[1]), .sel25(ctrl_sel[2]), .sel30(ctrl_sel[3]),
    .att_rst(ctrl_att_rst), .strobe(ctrl_strobe), .trim_sel, .ref_en, .dump(ctrl_dump),
    .busy, .cal_done, .range_err, .drift_hi, .drift_lo, .delay_en, .delay_trim
  );

  // FRAME OF THE FINAL CODE
  // The wrapper follows the logic's own frame counter, so its frame has the same timing as a search frame.
  // The settle frame runs first in both cases, so the fine taps are trimmed.
  wire        alone = ALONE_CODE >= 0;
  wire [7:0]  code  = alone ? ALONE_CODE[7:0] : ctrl.codes[4];
  wire [6:0]  coarse = {1'b0, code[7:2]} + 7'(WINDOW30_START);
  wire        own = !ctrl.settling && (alone ? (ctrl.cal_level == 3'd4 && ctrl.bit_index == 3'd7)
                                             : (ctrl.cal_level == 3'd3 && ctrl.bit_index == 3'd7));
  wire [6:0]  count = ctrl.clock_count;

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

  // The search frames pass through until the wrapper's own frame.
  wire mine = own || own_release;
  wire quiet = alone && !ctrl.settling;
  assign run      = mine ? own_run : (quiet ? 1'b0 : ctrl_run);
  assign stop     = mine ? own_stop : (quiet ? 1'b0 : ctrl_stop);
  assign strobe   = mine ? own_strobe : (quiet ? 1'b0 : ctrl_strobe);
  assign att_rst  = mine ? !own_release : (alone ? 1'b1 : ctrl_att_rst);
  assign dump     = mine ? !own_release : (alone ? 1'b1 : ctrl_dump);
  assign fine_sel = mine ? code[1:0] : ctrl_fine_sel;
  assign {sel30, sel25, sel20, sel15} = mine ? 4'b1111 : ctrl_sel;

endmodule
