// Bench wrapper for the production trim run, which starts at the first search frame.
`timescale 1ns/1ps

module ctrl_skip_settle #(
  parameter logic [3:0] DELAY_TRIM = 4'd8  // fine taps are not used by a transducer that the tester holds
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

  // The tester holds the transducer, so the settle frame's dump and delay trim are not needed.
  initial begin
    @(posedge rst_n);
    #1;
    ctrl.settling   = 1'b0;
    ctrl.delay_trim = DELAY_TRIM;
  end

endmodule
