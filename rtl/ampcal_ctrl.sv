// Power-up amplitude search and operating-pulse sequencer of the resonant pulser.
`timescale 1ns/1ps

module ampcal_ctrl (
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

  localparam logic [6:0] FRAME_LAST = 7'(FRAME_CLOCKS - 1);
  localparam logic [6:0] TAP_BASE   = 7'd20;  // pin trim 0 selects tap 20
  localparam logic [6:0] WINDOW_UP  = 7'd8;
  localparam logic [6:0] WINDOW30   = 7'(WINDOW30_START);

  // The shortest operating frame strobes 14 clocks after run, and ref_en must rise inside its frame.
  if (REF_LEAD_CLOCKS > DELAY_WAIT_CLOCKS + 14) $error("REF_LEAD_CLOCKS wraps the operating frame");

  typedef enum logic [1:0] {CALIBRATE, IDLE, OPERATE} mode_t;

  mode_t      mode;
  logic       settling;
  logic [6:0] clock_count;
  logic [2:0] cal_level;
  logic [2:0] bit_index;
  logic [7:0] kept;
  logic [7:0] trial;
  logic       skip;
  logic [7:0] codes [5];
  logic [4:0] lower_next;  // per level: the next operating pulse uses the lower window
  logic [7:0] op_code;
  logic [2:0] op_level;
  logic       op_lower;
  logic [2:0] tx_sync;     // two synchroniser flops, then the edge detector's
  logic [2:0] level_held;  // level as sampled by the edge that first saw tx_req
  logic       request;
  logic       below;
  logic [1:0] trim_bit;
  logic [3:0] trim_kept;

  // WINDOW WIDTHS
  function automatic logic [6:0] window_down(input logic [2:0] lvl);
    case (lvl)
      3'd0:    return 7'd17;
      3'd1:    return 7'd14;
      3'd2:    return 7'd13;
      3'd3:    return 7'd12;
      default: return 7'd11;
    endcase
  endfunction

  function automatic logic [3:0] groups(input logic [2:0] lvl);
    case (lvl)
      3'd0:    return 4'b0000;
      3'd1:    return 4'b0001;
      3'd2:    return 4'b0011;
      3'd3:    return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  // The 30 V level charges for WINDOW30 more clocks than its coarse code says.
  function automatic logic [6:0] charge_clocks(input logic [2:0] lvl, input logic [7:0] code);
    return {1'b0, code[7:2]} + ((lvl == 3'd4) ? WINDOW30 : 7'd0);
  endfunction

  // TRIAL CODE
  // The bound compares charge times, so a 25 V trial may run up to the 30 V charge.
  assign trial = kept | (8'd1 << bit_index);
  assign skip  = (cal_level != 3'd4)
               && (charge_clocks(cal_level, trial) > charge_clocks(cal_level + 3'd1, codes[cal_level + 3'd1]));
  assign below = valid && !dec;
  assign request = tx_sync[1] && !tx_sync[2];

  wire [6:0] charge     = (mode == OPERATE) ? charge_clocks(op_level, op_code) : charge_clocks(cal_level, trial);
  wire       fire       = !settling && ((mode == OPERATE) || !skip);
  wire [6:0] run_at     = (mode == OPERATE) ? 7'(DELAY_WAIT_CLOCKS) : 7'd5;
  wire [6:0] stop_at    = run_at + charge;
  wire [6:0] strobe_at  = stop_at + 7'd14;
  wire [6:0] sample_at  = stop_at + 7'd17;
  wire [6:0] end_at     = stop_at + 7'd18;
  wire [6:0] release_at = run_at - 7'd1;
  wire [6:0] ref_at     = strobe_at - 7'(REF_LEAD_CLOCKS);

  // DELAY TRIM TRIALS
  // The line's flop samples a further tap on the strobe, one clock after stop; late keeps the bit.
  wire [3:0] trim_trial   = trim_kept | (4'd1 << trim_bit);
  wire [3:0] trim_result  = late ? trim_trial : trim_kept;
  wire [6:0] trim_stop_at = 7'(TRIM_FIRST_STOP) + 7'(TRIM_SPACING) * (7'd3 - {5'd0, trim_bit});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= CALIBRATE;
      settling    <= 1'b1;
      clock_count <= '0;
      cal_level   <= 3'd4;
      bit_index   <= 3'd7;
      kept        <= '0;
      for (int i = 0; i < 5; i++) codes[i] <= '0;
      lower_next  <= '0;
      op_code     <= '0;
      op_level    <= '0;
      op_lower    <= 1'b0;
      tx_sync     <= '0;
      level_held  <= '0;
      trim_bit    <= 2'd3;
      trim_kept   <= '0;
      run         <= 1'b0;
      stop        <= 1'b0;
      fine_sel    <= '0;
      {sel30, sel25, sel20, sel15} <= '0;
      att_rst     <= 1'b1;
      dump        <= 1'b1;
      strobe      <= 1'b0;
      trim_sel    <= '0;
      ref_en      <= 1'b0;
      busy        <= 1'b0;
      cal_done    <= 1'b0;
      range_err   <= 1'b0;
      drift_hi    <= 1'b0;
      drift_lo    <= 1'b0;
      delay_en    <= 1'b0;
      delay_trim  <= 4'b1000;
    end else begin
      tx_sync <= {tx_sync[1:0], tx_req};
      if (!tx_sync[0]) level_held <= level;

      case (mode)
        // POWER-UP SEARCH
        CALIBRATE: begin
          busy     <= 1'b1;
          ref_en   <= 1'b1;
          delay_en <= 1'b1;
          trim_sel <= {1'b0, trim} + TAP_BASE;
          clock_count <= (clock_count == FRAME_LAST) ? '0 : clock_count + 7'd1;

          // SETTLE FRAME
          if (settling) begin
            if (clock_count == trim_stop_at) stop <= 1'b1;
            if (clock_count == trim_stop_at + 7'd1) strobe <= 1'b1;
            if (clock_count == trim_stop_at + 7'd3) begin
              {stop, strobe} <= '0;
              trim_kept  <= trim_result;
              delay_trim <= (trim_bit == 2'd0) ? trim_result : trim_result | (4'd1 << (trim_bit - 2'd1));
              if (trim_bit != 2'd0) trim_bit <= trim_bit - 2'd1;
            end
            if (clock_count == FRAME_LAST) settling <= 1'b0;
          end

          // SEARCH FRAME
          if (!settling && clock_count == 7'd0) begin
            fine_sel <= trial[1:0];
            {sel30, sel25, sel20, sel15} <= groups(cal_level);
          end
          if (fire && clock_count == release_at) begin
            dump    <= 1'b0;
            att_rst <= 1'b0;
          end
          if (fire && clock_count == run_at) run <= 1'b1;
          if (fire && clock_count == stop_at) stop <= 1'b1;
          if (fire && clock_count == strobe_at) strobe <= 1'b1;
          if (fire && clock_count == sample_at && below) kept <= trial;
          if (fire && clock_count == end_at) begin
            {run, stop, strobe} <= '0;
            dump    <= 1'b1;
            att_rst <= 1'b1;
          end

          if (!settling && clock_count == FRAME_LAST) begin
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
            end else begin
              codes[cal_level] <= kept;
              if (kept == 8'd0 || kept == 8'd255) range_err <= 1'b1;
              kept      <= '0;
              bit_index <= 3'd7;
              if (cal_level != 3'd0) begin
                cal_level <= cal_level - 3'd1;
              end else begin
                mode     <= IDLE;
                busy     <= 1'b0;
                cal_done <= 1'b1;
                ref_en   <= 1'b0;
                delay_en <= 1'b0;
                {sel30, sel25, sel20, sel15} <= '0;
              end
            end
          end
        end

        // WAITING FOR A TRANSMIT REQUEST
        IDLE: begin
          clock_count <= '0;
          if (request) begin
            if (level_held > 3'd4) begin
              range_err <= 1'b1;
            end else begin
              mode     <= OPERATE;
              busy     <= 1'b1;
              op_code  <= codes[level_held];
              op_level <= level_held;
              op_lower <= lower_next[level_held];
              fine_sel <= codes[level_held][1:0];
              {sel30, sel25, sel20, sel15} <= groups(level_held);
              trim_sel <= lower_next[level_held] ? {1'b0, trim} + TAP_BASE - window_down(level_held)
                                                 : {1'b0, trim} + TAP_BASE + WINDOW_UP;
            end
          end
        end

        // ONE OPERATING PULSE
        OPERATE: begin
          clock_count <= clock_count + 7'd1;
          if (clock_count == 7'd0) delay_en <= 1'b1;
          if (clock_count == ref_at) ref_en <= 1'b1;
          if (clock_count == release_at) begin
            dump    <= 1'b0;
            att_rst <= 1'b0;
          end
          if (clock_count == run_at) run <= 1'b1;
          if (clock_count == stop_at) stop <= 1'b1;
          if (clock_count == strobe_at) strobe <= 1'b1;
          if (clock_count == sample_at) begin
            if (op_lower) drift_lo <= below;
            else          drift_hi <= !below;
          end
          if (clock_count == end_at) begin
            {run, stop, strobe, ref_en, delay_en} <= '0;
            dump    <= 1'b1;
            att_rst <= 1'b1;
            lower_next[op_level] <= !op_lower;
            mode <= IDLE;
            busy <= 1'b0;
          end
        end

        default: mode <= IDLE;
      endcase
    end
  end

endmodule
