// Bench wrapper that loads the stored codes at reset release, standing for a finished power-up search.
`timescale 1ns/1ps

module ctrl_preset #(
  parameter logic [7:0] CODE = 8'd180,     // stored for every level
  parameter logic [3:0] DELAY_TRIM = 4'd8  // as if the settle frame had found it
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

  ampcal_ctrl ctrl (.*);

  // The search is skipped by depositing its end state once, between reset release and the first clock.
  // calibrate and startup run the search itself on transistors.
  initial begin
    @(posedge rst_n);
    #1;
    for (int index = 0; index < 5; index++) ctrl.codes[index] = CODE;
    ctrl.settling   = 1'b0;
    ctrl.delay_trim = DELAY_TRIM;
    ctrl.delay_en   = 1'b0;
    ctrl.mode     = ctrl.IDLE;
    ctrl.cal_done = 1'b1;
    ctrl.busy     = 1'b0;
    ctrl.ref_en   = 1'b0;
  end

endmodule
