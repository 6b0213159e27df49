// Shared body of the controller testbenches, included inside each testbench module.

  import ampcal_pkg::*;

  localparam int SETTLE_EDGES = FRAME_CLOCKS * SETTLE_FRAMES;
  localparam int CAL_EDGES    = FRAME_CLOCKS * (SETTLE_FRAMES + SEARCH_FRAMES);

  // DUT AND MODEL
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic [5:0] trim   = '0;
  logic [2:0] level  = '0;
  logic       tx_req = 1'b0;
  logic       dec;
  logic       valid;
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
  logic       late;
  logic       delay_en;
  logic [3:0] delay_trim;

  always #10 clk = ~clk;

  ampcal_ctrl  dut (.*);
  pulser_model pulser (.*);

  // RESULTS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("MISS at %0t: %s", $realtime, what);
    end
  endtask

  task automatic summary;
    check(pulser.faults == 0, $sformatf("%0d pulser protocol faults", pulser.faults));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  initial begin
    #20ms;
    check(1'b0, "watchdog expired");
    summary();
  end

  // Edge e is the e-th rising clock edge after reset release, counted from 0.
  // Sampled at a falling edge, edges holds the index of the next rising edge.
  int edges = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 0;
    else        edges <= edges + 1;

  // REFERENCE SEARCH
  int expect_trial [40];
  bit expect_fired [40];
  int expect_code  [5];
  int expect_pulses;
  int expect_delay_trim;
  int expect_trim_trial [TRIM_TRIALS];

  function automatic bit out_of_range(input int code);
    return code == 0 || code == 255;
  endfunction

  // Clocks from run to stop: the 30 V level adds its window start.
  function automatic int charge_clocks(input int lvl, input int code);
    return (code >> 2) + (lvl == 4 ? WINDOW30_START : 0);
  endfunction

  task automatic predict;
    int frame;
    int kept;
    int trial;
    kept = 0;
    for (int t = 0; t < TRIM_TRIALS; t++) begin
      trial = kept | (8 >> t);
      expect_trim_trial[t] = trial;
      if (trial < pulser.line_trim) kept = trial;
    end
    expect_delay_trim = kept;
    frame         = 0;
    expect_pulses = 0;
    for (int lvl = 4; lvl >= 0; lvl--) begin
      kept = 0;
      for (int b = 7; b >= 0; b--) begin
        trial = kept | (1 << b);
        expect_trial[frame] = trial;
        expect_fired[frame] = (lvl == 4) || (charge_clocks(lvl, trial) <= charge_clocks(lvl + 1, expect_code[lvl + 1]));
        if (expect_fired[frame]) begin
          expect_pulses++;
          if (trial <= pulser.target[lvl] && !(lvl == pulser.invalid_level && trial == pulser.invalid_code))
            kept = trial;
        end
        frame++;
      end
      expect_code[lvl] = kept;
    end
  endtask

  // CALIBRATION FRAME CHECK
  // Every output is compared at every clock of the 40 frames with the frame the reference predicts.
  bit    watch_calibration = 1'b0;
  int    frame_misses = 0;
  string first_miss;

  task automatic frame_expect(input logic actual, input bit wanted, input string name, input int k);
    if (actual !== wanted) begin
      if (frame_misses == 0) first_miss = $sformatf("%s is %b at k = %0d", name, actual, k);
      frame_misses++;
    end
  endtask

  always @(negedge clk) begin : calibration_frames
    int e;
    int frame;
    int k;
    int c;
    int lvl;
    int trial_stop;
    bit fired;
    bit error_due;
    bit in_trial;
    if (rst_n && watch_calibration && edges >= 1 && edges <= CAL_EDGES) begin
      e     = edges - 1;
      k     = e % FRAME_CLOCKS;
      if (k == 0) frame_misses = 0;

      if (e < CAL_EDGES - 1) begin
        frame_expect(busy, 1'b1, "busy", k);
        frame_expect(ref_en, 1'b1, "ref_en", k);
        frame_expect(delay_en, 1'b1, "delay_en", k);
        frame_expect(cal_done, 1'b0, "cal_done", k);
      end else begin
        frame_expect(busy, 1'b0, "busy after the last frame", k);
        frame_expect(ref_en, 1'b0, "ref_en after the last frame", k);
        frame_expect(delay_en, 1'b0, "delay_en after the last frame", k);
        frame_expect(cal_done, 1'b1, "cal_done after the last frame", k);
      end

      if (e < SETTLE_EDGES) begin
        // SETTLE FRAME
        in_trial = 1'b0;
        for (int t = 0; t < TRIM_TRIALS; t++) begin
          trial_stop = TRIM_FIRST_STOP + t * TRIM_SPACING;
          if (k >= trial_stop && k < trial_stop + 3) begin
            in_trial = 1'b1;
            frame_expect(stop, 1'b1, $sformatf("stop in trim trial %0d", t), k);
            frame_expect(strobe, k >= trial_stop + 1, $sformatf("strobe in trim trial %0d", t), k);
            frame_expect(delay_trim == expect_trim_trial[t], 1'b1, $sformatf("delay_trim = %0d in trial %0d", delay_trim, t), k);
          end
        end
        if (!in_trial) begin
          frame_expect(stop, 1'b0, "stop between trim trials", k);
          frame_expect(strobe, 1'b0, "strobe between trim trials", k);
        end
        frame_expect(dump, 1'b1, "dump in the settle frame", k);
        frame_expect(att_rst, 1'b1, "att_rst in the settle frame", k);
        frame_expect(run, 1'b0, "run in the settle frame", k);
        frame_expect(range_err, 1'b0, "range_err in the settle frame", k);
        if (k == FRAME_CLOCKS - 1)
          check(frame_misses == 0 && delay_trim == expect_delay_trim,
                $sformatf("settle frame: delay_trim %0d, expected %0d; %0d mismatches, first %s",
                          delay_trim, expect_delay_trim, frame_misses, first_miss));
      end else begin
        // SEARCH FRAMES
        e     = e - SETTLE_EDGES;
        frame = e / FRAME_CLOCKS;
        lvl   = 4 - frame / 8;
        c     = charge_clocks(lvl, expect_trial[frame]);
        fired = expect_fired[frame];

        if (e < CAL_EDGES - SETTLE_EDGES - 1) begin
          frame_expect(trim_sel == trim + 20, 1'b1, $sformatf("trim_sel = %0d", trim_sel), k);
          frame_expect(sel15, lvl >= 1, "sel15", k);
          frame_expect(sel20, lvl >= 2, "sel20", k);
          frame_expect(sel25, lvl >= 3, "sel25", k);
          frame_expect(sel30, lvl >= 4, "sel30", k);
        end
        frame_expect(delay_trim == expect_delay_trim, 1'b1, $sformatf("delay_trim = %0d", delay_trim), k);
        frame_expect(dump, !(fired && k >= 4 && k < 23 + c), "dump", k);
        frame_expect(att_rst, !(fired && k >= 4 && k < 23 + c), "att_rst", k);
        frame_expect(run, fired && k >= 5 && k < 23 + c, "run", k);
        frame_expect(stop, fired && k >= 5 + c && k < 23 + c, "stop", k);
        frame_expect(strobe, fired && k >= 19 + c && k < 23 + c, "strobe", k);
        if (fired) frame_expect(fine_sel == expect_trial[frame][1:0], 1'b1, $sformatf("fine_sel = %0d", fine_sel), k);

        // range_err follows the codes stored at the end of each level
        error_due = 1'b0;
        for (int done = 4; done >= 0; done--)
          if (e >= (4 - done) * 8 * FRAME_CLOCKS + 8 * FRAME_CLOCKS - 1 && out_of_range(expect_code[done])) error_due = 1'b1;
        frame_expect(range_err, error_due, "range_err", k);

        if (k == FRAME_CLOCKS - 1)
          check(frame_misses == 0,
                $sformatf("calibration frame %0d (level %0d, trial %0d, %s): %0d mismatches, first %s",
                          frame, lvl, expect_trial[frame], fired ? "fired" : "bounded",
                          frame_misses, first_miss));
      end
    end
  end

  // OPERATING FRAME EVENTS
  localparam int RUN     = 0;
  localparam int STOP    = 1;
  localparam int STROBE  = 2;
  localparam int REF_EN  = 3;
  localparam int DUMP    = 4;
  localparam int ATT_RST = 5;
  localparam int BUSY    = 6;
  localparam int DELAY   = 7;
  localparam int EVENTS  = 8;

  logic [EVENTS-1:0] watched;
  logic [EVENTS-1:0] watched_before = '0;
  int                rise_at  [EVENTS];
  int                fall_at  [EVENTS];
  int                rises    [EVENTS];
  int                falls    [EVENTS];

  assign watched = {delay_en, busy, att_rst, dump, ref_en, strobe, stop, run};

  task automatic clear_events;
    for (int i = 0; i < EVENTS; i++) begin
      rise_at[i] = -1;
      fall_at[i] = -1;
      rises[i]   = 0;
      falls[i]   = 0;
    end
  endtask

  always @(negedge clk) begin
    for (int i = 0; i < EVENTS; i++) begin
      if (watched[i] && !watched_before[i]) begin
        rise_at[i] = edges - 1;
        rises[i]++;
      end
      if (!watched[i] && watched_before[i]) begin
        fall_at[i] = edges - 1;
        falls[i]++;
      end
    end
    watched_before = watched;
  end

  function automatic int event_count;
    int total;
    total = 0;
    for (int i = 0; i < EVENTS; i++) total += rises[i] + falls[i];
    return total;
  endfunction

  // CALIBRATION RUN
  bit lower_next [5];   // alternation sign each level's next pulse must use

  task automatic calibrate;
    rst_n = 1'b0;
    for (int i = 0; i < 5; i++) lower_next[i] = 1'b0;
    predict();
    watch_calibration = 1'b1;
    repeat (3) @(negedge clk);
    check(dump && att_rst && !run && !stop && !strobe && !cal_done && !range_err, "outputs in reset");
    rst_n = 1'b1;
    while (!cal_done && edges < CAL_EDGES + 200) @(negedge clk);
    check(cal_done && edges == CAL_EDGES,
          $sformatf("cal_done after %0d frames (found at edge %0d)", SETTLE_FRAMES + SEARCH_FRAMES, edges - 1));
    @(negedge clk);
  endtask

  function automatic int window_down(input int lvl);
    case (lvl)
      0:       return 17;
      1:       return 14;
      2:       return 13;
      3:       return 12;
      default: return 11;
    endcase
  endfunction

  // OPERATING PULSE
  // A request lasts the two clocks that the datasheet asks for, with level held as long.
  task automatic request(input int lvl);
    @(negedge clk);
    level  = lvl;
    tx_req = 1'b1;
    repeat (2) @(negedge clk);
    tx_req = 1'b0;
  endtask

  // Fires one pulse of a level and checks its frame, its tap and the drift flag it updates.
  task automatic fire(input int lvl, output int code);
    int  pulses_before;
    int  request_edge;
    int  c;
    int  end_edge;
    bit  lower;
    bit  hi_before;
    bit  lo_before;
    string name;

    clear_events();
    pulses_before = pulser.pulses;
    lower         = lower_next[lvl];
    hi_before     = drift_hi;
    lo_before     = drift_lo;
    name          = $sformatf("level %0d %s pulse", lvl, lower ? "-" : "+");
    @(negedge clk);
    request_edge = edges;
    level  = lvl;
    tx_req = 1'b1;
    repeat (2) @(negedge clk);
    tx_req = 1'b0;
    for (int clocks = 0; !busy && clocks < 5; clocks++) @(negedge clk);
    for (int clocks = 0; busy && clocks < 200; clocks++) @(negedge clk);
    repeat (3) @(negedge clk);

    code = pulser.code;
    c    = charge_clocks(lvl, expect_code[lvl]);
    check(pulser.pulses == pulses_before + 1,
          $sformatf("%s: %0d strobes", name, pulser.pulses - pulses_before));
    check(pulser.pulse_level == lvl, $sformatf("%s: level select gives %0d", name, pulser.pulse_level));
    check(code == expect_code[lvl],
          $sformatf("%s: fired code %0d, expected %0d", name, code, expect_code[lvl]));

    // timing relative to the strobe
    end_edge = rise_at[STROBE] + 4;
    check(rises[RUN] == 1 && rises[STOP] == 1 && rises[STROBE] == 1 && rises[REF_EN] == 1
          && falls[DUMP] == 1 && falls[ATT_RST] == 1,
          $sformatf("%s: one run, stop, strobe, ref_en and release", name));
    check(rise_at[REF_EN] == rise_at[STROBE] - ampcal_pkg::REF_LEAD_CLOCKS,
          $sformatf("%s: ref_en rises %0d clocks before the strobe", name, rise_at[STROBE] - rise_at[REF_EN]));
    check(fall_at[DUMP] == rise_at[RUN] - 1 && fall_at[ATT_RST] == rise_at[RUN] - 1,
          $sformatf("%s: dump and att_rst fall %0d and %0d clocks before run", name,
                    rise_at[RUN] - fall_at[DUMP], rise_at[RUN] - fall_at[ATT_RST]));
    check(rise_at[STOP] == rise_at[RUN] + c,
          $sformatf("%s: stop %0d clocks after run, expected %0d", name, rise_at[STOP] - rise_at[RUN], c));
    check(rise_at[STROBE] == rise_at[STOP] + 14,
          $sformatf("%s: strobe %0d clocks after stop", name, rise_at[STROBE] - rise_at[STOP]));
    check(fall_at[RUN] == end_edge && fall_at[STOP] == end_edge && fall_at[STROBE] == end_edge
          && fall_at[REF_EN] == end_edge && rise_at[DUMP] == end_edge && rise_at[ATT_RST] == end_edge,
          $sformatf("%s: run, stop, strobe, ref_en fall and dump, att_rst rise 4 clocks after the strobe", name));
    check(rises[BUSY] == 1 && falls[BUSY] == 1 && rise_at[BUSY] >= request_edge && rise_at[BUSY] <= fall_at[DUMP]
          && rise_at[BUSY] <= rise_at[REF_EN] && fall_at[BUSY] >= end_edge,
          $sformatf("%s: busy covers the frame (rises %0d, falls %0d, request at %0d)", name,
                    rise_at[BUSY], fall_at[BUSY], request_edge));
    check(rises[DELAY] == 1 && falls[DELAY] == 1 && rise_at[DELAY] == rise_at[BUSY] + 1
          && rise_at[DELAY] == rise_at[RUN] - ampcal_pkg::DELAY_WAIT_CLOCKS && fall_at[DELAY] == end_edge,
          $sformatf("%s: delay_en rises %0d clocks before run and falls %0d clocks after the strobe", name,
                    rise_at[RUN] - rise_at[DELAY], fall_at[DELAY] - rise_at[STROBE]));
    check(rise_at[BUSY] - request_edge >= 2 && rise_at[BUSY] - request_edge <= 3,
          $sformatf("%s: busy rises %0d clocks after the request", name, rise_at[BUSY] - request_edge));

    // window and drift flag
    if (lower) begin
      check(pulser.tap == trim + 20 - window_down(lvl),
            $sformatf("%s: trim_sel %0d, expected %0d", name, pulser.tap, trim + 20 - window_down(lvl)));
      check(drift_lo == (pulser.answered && !pulser.above) && drift_hi == hi_before,
            $sformatf("%s: drift_hi %b, drift_lo %b", name, drift_hi, drift_lo));
    end else begin
      check(pulser.tap == trim + 28,
            $sformatf("%s: trim_sel %0d, expected %0d", name, pulser.tap, trim + 28));
      check(drift_hi == (!pulser.answered || pulser.above) && drift_lo == lo_before,
            $sformatf("%s: drift_hi %b, drift_lo %b", name, drift_hi, drift_lo));
    end
    lower_next[lvl] = !lower;
  endtask

  // Reads every stored code through one operating pulse per level.
  task automatic fire_all;
    int code;
    for (int lvl = 0; lvl < 5; lvl++) fire(lvl, code);
  endtask
