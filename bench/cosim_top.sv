// Bench top for ngspice's d_cosim: the 50 MHz clock beside the search logic or one of its bench wrappers.
`timescale 1ns/1ps

module cosim_top #(
  parameter int VARIANT    = 0,   // 0 search logic, 1 30 V frame wrapper, 2 stored codes loaded, 3 settle frame skipped
  parameter int ALONE_CODE = -1,
  parameter int CODE       = 180,
  parameter int RESET_AGAIN_NS = 0  // a second 50 ns reset at this time, for the reset-during-charge run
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
               4 * (charge_clocks - (sel30 ? ampcal_pkg::WINDOW30_START : 0)) + fine_sel,
               (valid && !dec) ? "below" : (valid ? "above" : "not valid"));
      $fflush;
    end
  end

  generate
    if (VARIANT == 1) begin : wrapped
      cal30_frames #(.ALONE_CODE(ALONE_CODE)) logic_block (.*);
    end else if (VARIANT == 2) begin : wrapped
      ctrl_preset #(.CODE(CODE)) logic_block (.*);
    end else if (VARIANT == 3) begin : wrapped
      ctrl_skip_settle logic_block (.*);
    end else begin : wrapped
      ampcal_ctrl logic_block (.*);
    end
  endgenerate

endmodule
