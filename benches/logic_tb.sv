// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of adc_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  parameter int LAT = 6;

  // --------------------------------------------------------------------------
  // Clock and device
  // --------------------------------------------------------------------------

  localparam real CLOCK_PERIOD = 50.0;
  localparam int  PERIOD       = 1124;
  localparam int  PHASES       = 15;
  localparam int  ADAPT_RAMPS  = 16;

  localparam int  INPUT_VIN    = 0;
  localparam int  INPUT_INIT   = 1;
  localparam int  INPUT_LAST   = 2;

  logic       clk  = 1'b0;
  logic       rst_n;
  logic       test = 1'b0;
  logic       comp = 1'b0;
  logic [9:0] code;
  logic       valid, test_last;
  logic       ramp_on, ramp_rst, p_track, q_track, p_ref, q_share, q_hold;
  logic       preset, az1, az2, sample, hold_ref, sel_init, sel_last, comp_en;

  adc_ctrl #(.LAT(LAT)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .comp      (comp),
    .code      (code),
    .valid     (valid),
    .test_last (test_last),
    .ramp_on   (ramp_on),
    .ramp_rst  (ramp_rst),
    .p_track   (p_track),
    .q_track   (q_track),
    .p_ref     (p_ref),
    .q_share   (q_share),
    .q_hold    (q_hold),
    .preset    (preset),
    .az1       (az1),
    .az2       (az2),
    .sample    (sample),
    .hold_ref  (hold_ref),
    .sel_init  (sel_init),
    .sel_last  (sel_last),
    .comp_en   (comp_en)
  );

  // CODE reads 0 for every k up to LAT, so a second device with LAT = 0
  // shows the trip count itself for the early trips.
  logic [9:0] raw_code;

  adc_ctrl #(.LAT(0)) raw (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .comp      (comp),
    .code      (raw_code),
    .valid     (),
    .test_last (),
    .ramp_on   (),
    .ramp_rst  (),
    .p_track   (),
    .q_track   (),
    .p_ref     (),
    .q_share   (),
    .q_hold    (),
    .preset    (),
    .az1       (),
    .az2       (),
    .sample    (),
    .hold_ref  (),
    .sel_init  (),
    .sel_last  (),
    .comp_en   ()
  );

  always #(CLOCK_PERIOD / 2) clk = !clk;

  logic [PHASES-1:0]    phases;
  logic [PHASES+11:0]   outputs;

  assign phases  = {ramp_on, ramp_rst, p_track, q_track, p_ref, q_share, q_hold,
                    preset, az1, az2, sample, hold_ref, sel_init, sel_last, comp_en};
  assign outputs = {phases, code, valid, test_last};

  // bit positions in phases
  localparam int B_RAMP_ON  = 14;
  localparam int B_RAMP_RST = 13;
  localparam int B_P_TRACK  = 12;
  localparam int B_Q_TRACK  = 11;
  localparam int B_P_REF    = 10;
  localparam int B_Q_SHARE  = 9;
  localparam int B_Q_HOLD   = 8;
  localparam int B_PRESET   = 7;
  localparam int B_AZ1      = 6;
  localparam int B_AZ2      = 5;
  localparam int B_SAMPLE   = 4;
  localparam int B_HOLD_REF = 3;
  localparam int B_SEL_INIT = 2;
  localparam int B_SEL_LAST = 1;
  localparam int B_COMP_EN  = 0;

  localparam logic [PHASES-1:0] RESET_SET = (1 << B_PRESET) | (1 << B_RAMP_RST)
                                          | (1 << B_P_REF)  | (1 << B_Q_SHARE)
                                          | (1 << B_AZ1)    | (1 << B_AZ2);
  localparam logic [PHASES-1:0] RESTART   = RESET_SET & ~(1 << B_PRESET);

  function automatic string phase_name(input int index);
    case (index)
      B_RAMP_ON:  return "ramp_on";
      B_RAMP_RST: return "ramp_rst";
      B_P_TRACK:  return "p_track";
      B_Q_TRACK:  return "q_track";
      B_P_REF:    return "p_ref";
      B_Q_SHARE:  return "q_share";
      B_Q_HOLD:   return "q_hold";
      B_PRESET:   return "preset";
      B_AZ1:      return "az1";
      B_AZ2:      return "az2";
      B_SAMPLE:   return "sample";
      B_HOLD_REF: return "hold_ref";
      B_SEL_INIT: return "sel_init";
      B_SEL_LAST: return "sel_last";
      default:    return "comp_en";
    endcase
  endfunction

  function automatic int clip_code(input int k);
    if (k - LAT < 0)    return 0;
    if (k - LAT > 1023) return 1023;
    return k - LAT;
  endfunction

  // --------------------------------------------------------------------------
  // Failure counting
  // --------------------------------------------------------------------------

  int failures        = 0;
  int unknown_outputs = 0;
  int results_checked = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  // The model keeps its own count from the release it expects and derives
  // every output from the count table, the ramp kind and the input sampled.
  bit         model_reset    = 1'b1;
  bit         model_powerup  = 1'b1;
  int         fall_edges     = 0;
  int         rise_edges     = 0;
  int         model_count    = 0;
  bit         model_first    = 1'b1;   // no ramp since release
  bit         model_extended = 1'b0;   // ramp of this period is a VREF_LAST test
  int         model_input    = INPUT_VIN;
  int         model_shares   = 0;
  int         model_k        = -1;
  bit         model_test     = 1'b0;   // TEST at the edge that ends count 1072
  int         model_code     = 0;
  int         model_raw_code = 0;      // code of the LAT = 0 device
  bit         model_last     = 1'b0;
  bit         model_valid    = 1'b0;
  realtime    release_edge   = 0;
  event       tick;

  always @(posedge clk) begin
    if (model_reset) begin
      fall_edges++;
      if (rst_n === 1'b1)
        rise_edges++;
      model_valid = 1'b0;
      if (rise_edges == 2) begin
        model_reset    = 1'b0;
        model_powerup  = 1'b0;
        model_count    = 1074;
        model_first    = 1'b1;
        model_extended = 1'b0;
        model_input    = INPUT_VIN;
        model_shares   = 0;
        model_k        = -1;
        model_test     = test;
        release_edge   = $realtime;
      end
    end else begin
      // COMP at the edge that ends count j is first seen at k = j + 2
      if (model_count <= 1071 && comp === 1'b1 && model_k < 0)
        model_k = model_count + 2;
      if (model_count == 1072)
        model_test = test;

      model_count = (model_count + 1) % PERIOD;
      model_valid = 1'b0;

      if (model_count == 0) begin
        model_extended = (model_input == INPUT_LAST);
        model_first    = 1'b0;
        model_k        = -1;
      end

      if (model_count == 1074 && !model_first) begin
        model_valid = 1'b1;
        model_last  = model_extended;
        if (model_k >= 0) begin
          model_code     = clip_code(model_k);
          model_raw_code = (model_k > 1023) ? 1023 : model_k;
        end else begin
          model_code     = model_extended ? 0 : 1023;
          model_raw_code = model_code;
        end
      end

      if (model_count == 1075) begin
        if (!model_test)
          model_input = INPUT_VIN;
        else if (model_input == INPUT_INIT && model_shares >= ADAPT_RAMPS)
          model_input = INPUT_LAST;
        else
          model_input = INPUT_INIT;
      end

      if (model_count == 1106 && !model_first && !model_extended)
        model_shares++;
    end
    -> tick;
  end

  function automatic bit in_range(input int c, input int low, input int high);
    return c >= low && c <= high;
  endfunction

  function automatic logic [PHASES-1:0] expected_phases();
    logic [PHASES-1:0] e;
    int c;
    e = '0;
    if (model_reset)
      return (fall_edges >= 2) ? RESET_SET : '0;
    c = model_count;
    e[B_RAMP_ON]  = in_range(c, 0, model_extended ? 1035 : 1023);
    e[B_COMP_EN]  = in_range(c, 0, 1073);
    e[B_Q_TRACK]  = !model_extended && in_range(c, 1025, 1071);
    e[B_P_TRACK]  = !model_extended && in_range(c, 1026, 1072);
    e[B_RAMP_RST] = in_range(c, 1074, 1109);
    e[B_P_REF]    = in_range(c, 1074, 1106);
    e[B_Q_SHARE]  = !model_extended
                    && (in_range(c, 1075, 1105) || (model_first && c == 1074));
    e[B_Q_HOLD]   = model_extended || !in_range(c, 1074, 1106);
    e[B_AZ1]      = in_range(c, 1074, 1113);
    e[B_AZ2]      = in_range(c, 1074, 1114);
    e[B_HOLD_REF] = !in_range(c, 1074, 1116);
    e[B_SAMPLE]   = in_range(c, 1075, 1115) && model_input == INPUT_VIN;
    e[B_SEL_INIT] = in_range(c, 1075, 1115) && model_input == INPUT_INIT;
    e[B_SEL_LAST] = in_range(c, 1075, 1115) && model_input == INPUT_LAST;
    e[B_PRESET]   = 1'b0;
    return e;
  endfunction

  // --------------------------------------------------------------------------
  // Checkers
  // --------------------------------------------------------------------------

  // model against device, mid-period
  always @(negedge clk) begin : compare
    logic [PHASES-1:0] expected, mask;
    expected = expected_phases();
    mask     = '1;
    // At power-up reset_seen starts unknown, so the reset set may close on
    // the first edge. The second-edge rule is checked on later resets.
    if (model_reset && model_powerup && fall_edges < 2)
      mask = ~RESET_SET;
    if (!$isunknown(phases))
      for (int i = 0; i < PHASES; i++)
        if (mask[i] && phases[i] !== expected[i])
          fail($sformatf("%s is %b, model %b (count %0d, reset %0b, extended %0b)",
                         phase_name(i), phases[i], expected[i], model_count,
                         model_reset, model_extended));
    if (!$isunknown(valid) && !$isunknown(code) && !$isunknown(test_last)
        && !(model_powerup && fall_edges < 1)) begin
      if (valid !== model_valid)
        fail($sformatf("valid is %b, model %b (count %0d)",
                       valid, model_valid, model_count));
      if (code !== 10'(model_code))
        fail($sformatf("code is %0d, model %0d (count %0d)",
                       code, model_code, model_count));
      if (test_last !== model_last)
        fail($sformatf("test_last is %b, model %b (count %0d)",
                       test_last, model_last, model_count));
    end
    if (!(model_powerup && fall_edges < 1) && raw_code !== 10'(model_raw_code))
      fail($sformatf("code with LAT = 0 is %0d, model %0d (count %0d)",
                     raw_code, model_raw_code, model_count));
  end

  // unknown outputs after the first edge of reset
  bit armed = 1'b0;

  initial begin
    @(posedge clk);
    armed = 1'b1;
  end

  always @(outputs or posedge clk or negedge clk) begin
    #0.001;
    if (armed && $isunknown(outputs))
      unknown_outputs++;
  end

  // outputs change only on a clock edge or at the fall of RST_N
  realtime last_edge = -1.0;
  realtime last_fall = -1.0;

  always @(posedge clk)   last_edge = $realtime;
  always @(negedge rst_n) last_fall = $realtime;

  always @(outputs)
    if (armed && $realtime != last_edge && $realtime != last_fall)
      fail("output changed between clock edges");

  // --------------------------------------------------------------------------
  // COMP stimulus
  // --------------------------------------------------------------------------

  // Up to two COMP events per count, each a level and its delay after the
  // edge that starts the count. Count 1074 defaults to the comparator gate.
  int  comp_level  [PERIOD];
  real comp_delay  [PERIOD];
  int  comp_level2 [PERIOD];
  real comp_delay2 [PERIOD];
  int  test_count = -1;
  real test_delay = 0.0;

  task automatic clear_events();
    for (int i = 0; i < PERIOD; i++) begin
      comp_level[i]  = -1;
      comp_delay[i]  = 0.0;
      comp_level2[i] = -1;
      comp_delay2[i] = 0.0;
    end
    comp_level[1074] = 0;
    comp_delay[1074] = 2.0;
    test_count       = -1;
  endtask

  // TEST toggles once, at a count and delay of the next period
  task automatic test_at(input int count_value, input real delay);
    test_count = count_value;
    test_delay = delay;
  endtask

  task automatic comp_at(input int count_value, input real delay, input int level);
    if (delay < 1.5 || delay > 48.5)
      $fatal(1, "logic_tb: COMP delay %0.3f outside the period", delay);
    if (comp_level[count_value] < 0) begin
      comp_level[count_value] = level;
      comp_delay[count_value] = delay;
    end else if (comp_level2[count_value] < 0 && delay > comp_delay[count_value]) begin
      comp_level2[count_value] = level;
      comp_delay2[count_value] = delay;
    end else
      $fatal(1, "logic_tb: COMP events at count %0d out of order", count_value);
  endtask

  // --------------------------------------------------------------------------
  // Sequencing
  // --------------------------------------------------------------------------

  task automatic advance_to(input int count_value);
    int ticks;
    ticks = 0;
    do begin
      @(tick);
      ticks++;
      if (ticks > 3 * PERIOD)
        $fatal(1, "logic_tb: count %0d never reached", count_value);
    end while (model_reset || model_count != count_value);
  endtask

  // One period from count 0 to count 1123. Checks the ramp kind, the track
  // and share, the code and the input switch of this period directly from
  // the outputs.
  task automatic run_period(input int expected_code, input bit extended,
                            input int expected_input, input string label);
    int ramp_clocks, comp_en_clocks, valid_clocks, input_clocks [3];
    bit tracked, shared, hold_opened;
    int seen_code;
    bit seen_last;

    if (model_reset || model_count != 0)
      $fatal(1, "logic_tb: %s does not start at count 0", label);

    ramp_clocks    = 0;
    comp_en_clocks = 0;
    valid_clocks   = 0;
    for (int i = 0; i < 3; i++)
      input_clocks[i] = 0;
    tracked        = 1'b0;
    shared         = 1'b0;
    hold_opened    = 1'b0;
    seen_code      = -1;
    seen_last      = 1'b0;

    for (int c = 0; c < PERIOD; c++) begin
      #1.0;
      ramp_clocks    += ramp_on;
      comp_en_clocks += comp_en;
      input_clocks[INPUT_VIN]  += sample;
      input_clocks[INPUT_INIT] += sel_init;
      input_clocks[INPUT_LAST] += sel_last;
      if (q_track || p_track) tracked     = 1'b1;
      if (q_share)            shared      = 1'b1;
      if (!q_hold)            hold_opened = 1'b1;
      if (valid) begin
        valid_clocks++;
        seen_code = code;
        seen_last = test_last;
        if (c != 1074)
          fail($sformatf("%s: valid at count %0d", label, c));
      end

      if (c == test_count)
        fork
          #(test_delay - 1.0) test = !test;
        join_none
      if (comp_level[c] >= 0) begin
        #(comp_delay[c] - 1.0);
        comp = (comp_level[c] != 0);
        if (comp_level2[c] >= 0) begin
          #(comp_delay2[c] - comp_delay[c]);
          comp = (comp_level2[c] != 0);
        end
      end

      @(tick);
      if (c < PERIOD - 1 && model_count != c + 1)
        $fatal(1, "logic_tb: %s lost the count", label);
    end

    if (ramp_clocks != (extended ? 1036 : 1024))
      fail($sformatf("%s: ramp_on high for %0d clocks", label, ramp_clocks));
    if (comp_en_clocks != 1074)
      fail($sformatf("%s: comp_en high for %0d clocks", label, comp_en_clocks));
    if (tracked == extended || shared == extended || hold_opened == extended)
      fail($sformatf("%s: track %0b, share %0b, hold opened %0b",
                     label, tracked, shared, hold_opened));
    for (int i = 0; i < 3; i++)
      if (input_clocks[i] != ((i == expected_input) ? 41 : 0))
        fail($sformatf("%s: input switch %0d closed for %0d clocks",
                       label, i, input_clocks[i]));
    if (valid_clocks != 1)
      fail($sformatf("%s: %0d valid clocks", label, valid_clocks));
    else if (seen_code != expected_code || seen_last != extended)
      fail($sformatf("%s: code %0d test_last %0b, expected %0d and %0b",
                     label, seen_code, seen_last, expected_code, extended));
    results_checked++;
    clear_events();
  endtask

  // RST_N low across low_edges rising edges, starting at a count and offset
  task automatic reset_pulse(input int count_value, input real offset,
                             input int low_edges, input bit test_level,
                             input string label);
    advance_to(count_value);
    #(offset);
    rst_n           = 1'b0;
    model_reset     = 1'b1;
    fall_edges      = 0;
    rise_edges      = 0;
    model_code      = 0;
    model_raw_code  = 0;
    model_last      = 1'b0;
    model_valid     = 1'b0;
    #0.01;
    if (phases !== '0 || valid !== 1'b0 || code !== '0 || test_last !== 1'b0)
      fail($sformatf("%s: outputs not cleared at once, phases %b", label, phases));

    @(posedge clk) #1.0;
    if (phases !== '0)
      fail($sformatf("%s: switch closed on the first edge, phases %b", label, phases));
    if (low_edges >= 2) begin
      @(posedge clk) #1.0;
      if (phases !== RESET_SET)
        fail($sformatf("%s: reset set not closed on the second edge, phases %b",
                       label, phases));
      repeat (low_edges - 2) @(posedge clk);
    end

    #13.9;
    test  = test_level;
    rst_n = 1'b1;

    @(posedge clk) #1.0;
    if (phases !== RESET_SET)
      fail($sformatf("%s: reset set wrong on the first edge after release, phases %b",
                     label, phases));
    @(posedge clk) #1.0;
    if (phases !== RESTART || valid !== 1'b0)
      fail($sformatf("%s: restart state wrong, phases %b", label, phases));
    if (model_reset || model_count != 1074)
      fail($sformatf("%s: model did not restart at 1074", label));

    advance_to(0);
    if ($realtime - release_edge != 50 * CLOCK_PERIOD)
      fail($sformatf("%s: first ramp %0.1f ns after the restart",
                     label, $realtime - release_edge));
    clear_events();
  endtask

  // --------------------------------------------------------------------------
  // Test sequence
  // --------------------------------------------------------------------------

  realtime first_valid;
  int      early;

  initial begin : stimulus
    clear_events();

    // Power-up reset
    #1.0 rst_n = 1'b0;
    repeat (70) @(posedge clk);
    #12.3 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1.0;
    if (phases !== RESTART)
      fail($sformatf("power-up: restart state wrong, phases %b", phases));
    advance_to(0);

    // Normal conversions: mid-range trip, first valid one period after release
    comp_at(500, 13.7, 1);
    fork
      begin
        @(posedge valid);
        first_valid = $realtime;
      end
    join_none
    run_period(clip_code(502), 1'b0, INPUT_VIN, "mid-range trip");
    if (first_valid - release_edge != PERIOD * CLOCK_PERIOD)
      fail($sformatf("first valid %0.1f ns after release", first_valid - release_edge));

    // COMP high through the gated window, no trip in the ramp
    comp_level[1074] = 1;
    run_period(1023, 1'b0, INPUT_VIN, "no trip, then COMP high in the gated window");
    comp_at(0, 1.5, 0);
    run_period(1023, 1'b0, INPUT_VIN, "after COMP high in the gated window");

    // trip held high into the gated window and past count 0
    comp_at(700, 31.9, 1);
    comp_level[1074] = -1;
    run_period(clip_code(702), 1'b0, INPUT_VIN, "trip held into the gated window");
    comp_at(0, 1.5, 0);
    comp_at(250, 7.3, 1);
    run_period(clip_code(252), 1'b0, INPUT_VIN, "after a trip held past count 0");

    // early trips around LAT
    comp_at(0, 1.6, 1);
    run_period(clip_code(2), 1'b0, INPUT_VIN, "trip at k = 2");
    comp_at(0, 48.4, 1);
    run_period(clip_code(2), 1'b0, INPUT_VIN, "trip at k = 2, late in count 0");
    early = (LAT >= 2) ? LAT - 2 : 1;
    comp_at(early, 44.1, 1);
    run_period(clip_code(early + 2), 1'b0, INPUT_VIN,
               $sformatf("trip at k = %0d", early + 2));
    comp_at(early + 1, 21.2, 1);
    run_period(clip_code(early + 3), 1'b0, INPUT_VIN,
               $sformatf("trip at k = %0d", early + 3));

    // top of the range
    comp_at(1021, 19.6, 1);
    run_period(clip_code(1023), 1'b0, INPUT_VIN, "trip at k = 1023");
    comp_at(1024, 27.4, 1);
    run_period(clip_code(1026), 1'b0, INPUT_VIN, "trip after ramp_on fell");

    // A pulse between two edges is never sampled, and the first trip counts.
    comp_at(200, 10.0, 1);
    comp_at(200, 30.0, 0);
    comp_at(300, 40.0, 1);
    comp_at(301, 5.0, 0);
    comp_at(600, 5.0, 1);
    run_period(clip_code(302), 1'b0, INPUT_VIN, "pulse between edges, then two trips");

    // end of the trip window
    comp_at(1071, 33.3, 1);
    run_period(clip_code(1073), 1'b0, INPUT_VIN, "trip at k = 1073");
    run_period(1023, 1'b0, INPUT_VIN, "no trip");
    comp_at(1072, 20.0, 1);
    run_period(1023, 1'b0, INPUT_VIN, "COMP after the window");

    // Test mode after adaptation, VREF_INIT first, then alternating
    #10.0 test = 1'b1;
    comp_at(800, 4.2, 1);
    run_period(clip_code(802), 1'b0, INPUT_INIT, "TEST raised, VIN ramp");
    comp_at(2, 15.0, 1);
    run_period(clip_code(4), 1'b0, INPUT_LAST, "VREF_INIT conversion");
    comp_at(1030, 22.2, 1);
    run_period(clip_code(1032), 1'b1, INPUT_INIT, "VREF_LAST, trip in the extension");
    comp_at(1, 5.0, 1);
    run_period(clip_code(3), 1'b0, INPUT_LAST, "VREF_INIT, early trip");
    run_period(0, 1'b1, INPUT_INIT, "VREF_LAST, no trip");
    comp_at(2, 40.0, 1);
    run_period(clip_code(4), 1'b0, INPUT_LAST, "VREF_INIT conversion");
    comp_at(1071, 12.5, 1);
    run_period(clip_code(1073), 1'b1, INPUT_INIT, "VREF_LAST, trip at k = 1073");
    run_period(1023, 1'b0, INPUT_LAST, "VREF_INIT, no trip");
    comp_at(1072, 12.5, 1);
    run_period(0, 1'b1, INPUT_INIT, "VREF_LAST, COMP after the window");
    comp_at(0, 1.7, 1);
    run_period(clip_code(2), 1'b0, INPUT_LAST, "VREF_INIT, trip at once");
    comp_at(990, 4.4, 1);
    run_period(clip_code(992), 1'b1, INPUT_INIT, "VREF_LAST, ramp ending high");
    comp_at(1033, 30.0, 1);
    run_period(clip_code(1035), 1'b0, INPUT_LAST, "VREF_INIT, trip after ramp_on fell");

    // TEST edges in count 1072 are seen at the decision, in count 1073 not
    comp_at(0, 1.5, 1);
    test_at(1072, 30.0);
    run_period(clip_code(2), 1'b1, INPUT_VIN,
               "VREF_LAST, trip at once, TEST low in 1072");
    comp_at(512, 26.0, 1);
    run_period(clip_code(514), 1'b0, INPUT_VIN, "VIN after test mode");
    test_at(1073, 20.0);
    run_period(1023, 1'b0, INPUT_VIN, "TEST raised in 1073");
    run_period(1023, 1'b0, INPUT_INIT, "TEST raised again");
    comp_at(3, 3.0, 1);
    run_period(clip_code(5), 1'b0, INPUT_LAST, "VREF_INIT after raising TEST again");
    comp_at(1035, 2.0, 1);
    run_period(clip_code(1037), 1'b1, INPUT_INIT, "VREF_LAST, trip at count 1035");

    // Reset inside the track window, released with TEST high. VREF_INIT
    // only until 16 ramps have been tracked and shared.
    reset_pulse(1048, 17.3, 6, 1'b1, "reset in the track window");
    for (int ramp = 1; ramp <= ADAPT_RAMPS + 1; ramp++) begin
      comp_at(2, 11.0 + ramp, 1);
      run_period(clip_code(4), 1'b0,
                 (ramp == ADAPT_RAMPS + 1) ? INPUT_LAST : INPUT_INIT,
                 $sformatf("VREF_INIT ramp %0d after release with TEST high", ramp));
    end
    comp_at(1028, 6.6, 1);
    run_period(clip_code(1030), 1'b1, INPUT_INIT, "first VREF_LAST after the release");
    comp_at(1, 30.0, 1);
    run_period(clip_code(3), 1'b0, INPUT_LAST, "VREF_INIT after the first VREF_LAST");

    // Reset in the extension of a VREF_LAST ramp, one edge long, TEST low
    reset_pulse(1030, 36.0, 1, 1'b0, "one-edge reset in the extension");
    comp_at(333, 47.0, 1);
    run_period(clip_code(335), 1'b0, INPUT_VIN, "VIN after the one-edge reset");
    run_period(1023, 1'b0, INPUT_VIN, "last VIN");

    if (results_checked != 54)
      fail($sformatf("%0d results checked", results_checked));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #(100 * PERIOD * CLOCK_PERIOD);
    $fatal(1, "logic_tb: timeout");
  end

endmodule
