// Behavioural pulser and comparator for the controller testbenches.
`timescale 1ns/1ps

module pulser_model (
  input  logic       clk,
  input  logic [5:0] trim,
  input  logic       run,
  input  logic       stop,
  input  logic [1:0] fine_sel,
  input  logic       sel15,
  input  logic       sel20,
  input  logic       sel25,
  input  logic       sel30,
  input  logic       att_rst,
  input  logic       strobe,
  input  logic [6:0] trim_sel,
  input  logic       dump,
  input  logic       delay_en,
  input  logic [3:0] delay_trim,
  output logic       dec,
  output logic       valid,
  output logic       late
);

  import ampcal_pkg::*;

  // The held voltage is modelled in code units. A pulse is above when its code
  // exceeds the level's target moved by the tap offset from trim + 20 and by the drift.
  int target [5];       // largest code judged below, per level
  int drift [5];        // threshold shift in codes
  int invalid_level;    // a pulse of this level and code answers with valid low
  int invalid_code;
  bit late_answer;      // answer only between the second and third edge after the strobe
  int line_trim;        // smallest delay trim whose line keeps up with the clock

  // LAST PULSE
  int pulses;
  int charge;
  int code;
  int pulse_level;
  int tap;
  bit above;
  bit answered;         // valid was given
  int faults;
  int trim_trials;

  initial begin
    for (int i = 0; i < 5; i++) begin
      target[i] = 0;
      drift[i]  = 0;
    end
    invalid_level = -1;
    invalid_code  = -1;
    late_answer   = 1'b0;
    line_trim     = 9;
    trim_trials   = 0;
    late          = 1'b0;
    pulses        = 0;
    charge        = 0;
    faults        = 0;
    dec           = 1'b0;
    valid         = 1'b0;
  end

  task automatic fault(input string what);
    faults++;
    $display("MISS at %0t: pulser model, %s", $realtime, what);
  endtask

  function automatic int thermometer_level();
    case ({sel30, sel25, sel20, sel15})
      4'b0000: return 0;
      4'b0001: return 1;
      4'b0011: return 2;
      4'b0111: return 3;
      4'b1111: return 4;
      default: return -1;
    endcase
  endfunction

  // CHARGE TIME
  always @(posedge run) charge = 0;
  always @(posedge clk) if (run && !stop) charge++;

  // PROTOCOL
  always @(posedge run) if (dump || att_rst) fault("run rose with dump or att_rst high");
  always @(posedge stop) if (!run && !(dump && att_rst)) fault("stop rose without run outside a trim trial");
  always @(posedge strobe) if (!stop || (run && (dump || att_rst))) fault("strobe rose outside a held charge or trim trial");
  always @(posedge stop) if (!delay_en) fault("stop rose with the delay line off");
  always @(fine_sel) if (run && !stop) fault("fine_sel moved during the charge");
  always @(sel15, sel20, sel25, sel30) if (run) fault("level select moved during a pulse");
  always @(trim_sel) if (trim_sel > 7'd99) fault($sformatf("trim_sel %0d outside 0..99", trim_sel));

  // DELAY LINE FLOP
  // A trim trial is a strobe with run low; late stays valid until the next trial.
  always @(posedge strobe) if (!run) begin
    trim_trials++;
    if (!dump || !att_rst) fault("trim trial with dump or att_rst low");
    #3 late = delay_trim < line_trim;
  end

  // DECISION
  always @(posedge strobe) if (run) begin : decide
    int this_pulse;
    this_pulse  = pulses;
    pulses++;
    pulse_level = thermometer_level();
    code        = 4 * (charge - (pulse_level == 4 ? WINDOW30_START : 0)) + fine_sel;
    tap         = trim_sel;
    if (pulse_level < 0) begin
      fault("level select is not a thermometer");
      pulse_level = 0;
    end
    above    = code > target[pulse_level] + tap - (trim + 20) + drift[pulse_level];
    answered = !(pulse_level == invalid_level && code == invalid_code);

    if (late_answer) repeat (2) @(posedge clk);
    #5;
    if (strobe && pulses == this_pulse + 1) begin
      // An invalid answer carries "below" on dec, so only valid can drop the bit.
      valid = answered;
      dec   = answered ? above : 1'b0;
    end
    if (late_answer) begin
      @(posedge clk);
      #5;
      valid = 1'b0;
      dec   = 1'b0;
    end
  end

  always @(negedge strobe or posedge att_rst) begin
    valid = 1'b0;
    dec   = 1'b0;
  end

endmodule
