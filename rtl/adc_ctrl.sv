// ----------------------------------------------------------------------------
// adc_ctrl.sv  single-slope conversion sequencer, counter and test mode
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// LAT puts every code edge, 1 to 1023, on the rising ramp at every corner.
// The comparator trips 2.8 to 4.4 clocks after the crossing, so LAT = 7 would
// need edge 1023 after ramp_on falls at count 1024 and widen code 1022 by
// 0.5 to 0.7 LSB. With LAT = 6 the mid-code input of code 51, whose first
// synchronised high count is k = 58 at tt, reads 52.
module adc_ctrl #(
  parameter int LAT = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       comp,
  output logic [9:0] code,
  output logic       valid,
  output logic       test_last,
  output logic       ramp_on,
  output logic       ramp_rst,
  output logic       p_track,
  output logic       q_track,
  output logic       p_ref,
  output logic       q_share,
  output logic       q_hold,
  output logic       preset,
  output logic       az1,
  output logic       az2,
  output logic       sample,
  output logic       hold_ref,
  output logic       sel_init,
  output logic       sel_last,
  output logic       comp_en
);

  // --------------------------------------------------------------------------
  // Count table
  // --------------------------------------------------------------------------

  localparam int PERIOD        = 1124;
  localparam int RAMP_STOP     = 1024;   // ramp_on falls
  localparam int RAMP_STOP_EXT = 1036;   // ramp_on falls, VREF_LAST test ramp
  localparam int Q_TRACK_ON    = 1025;
  localparam int P_TRACK_ON    = 1026;
  localparam int Q_TRACK_OFF   = 1072;
  localparam int P_TRACK_OFF   = 1073;
  localparam int RESULT        = 1074;   // code out, comparator gated
  localparam int SAMPLE_ON     = 1075;   // q_share and input switch close
  localparam int Q_SHARE_OFF   = 1106;
  localparam int P_REF_OFF     = 1107;   // q_hold closes with it
  localparam int RAMP_RST_OFF  = 1110;
  localparam int AZ1_OFF       = 1114;
  localparam int AZ2_OFF       = 1115;
  localparam int SAMPLE_OFF    = 1116;
  localparam int HOLD_REF_ON   = 1117;

  localparam int CODE_MAX      = 1023;
  localparam int ADAPT_RAMPS   = 16;

  typedef enum logic [1:0] {
    INPUT_VIN  = 2'd0,
    INPUT_INIT = 2'd1,
    INPUT_LAST = 2'd2
  } input_t;

  function automatic logic [9:0] trip_code(input logic [10:0] k);
    int value;
    value = int'(k) - LAT;
    if (value < 0)
      return '0;
    else if (value > CODE_MAX)
      return 10'(CODE_MAX);
    else
      return 10'(value);
  endfunction

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  // RST_N clears the registers outside the reset set at once. The table
  // registers load their reset pattern whenever reset_sync will be low after
  // the edge, so the sequence restarts on the edge that releases reset_sync.
  logic reset_meta, reset_sync, reset_seen;
  logic reset_next, set_clear;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  assign reset_next = !reset_meta;

  // The reset set (preset, ramp_rst, p_ref, q_share, az1, az2) closes while
  // RST_N is still low, so its clear is a pulse that ends on the first edge
  // after reset_sync falls, and it closes on the second. reset_seen lags
  // reset_sync by one edge, so the pulse cannot recur at the release.
  // reset_seen has no reset, so at power-up the set may close on the first
  // edge. A fall of RST_N in the clock after a release leaves the set in its
  // count 1074 state, which is the reset set without preset.
  always_ff @(posedge clk)
    reset_seen <= !reset_sync;

  assign set_clear = !reset_sync && !reset_seen;

  // --------------------------------------------------------------------------
  // Input synchronisers
  // --------------------------------------------------------------------------

  logic test_meta, test_sync;
  logic comp_meta, comp_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {test_sync, test_meta} <= 2'b00;
    else        {test_sync, test_meta} <= {test_meta, test};

  // Held clear while comp_en is low, so COMP is first sampled on the edge
  // that ends count 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        {comp_sync, comp_meta} <= 2'b00;
    else if (!comp_en) {comp_sync, comp_meta} <= 2'b00;
    else               {comp_sync, comp_meta} <= {comp_meta, comp};

  // --------------------------------------------------------------------------
  // Sequence state
  // --------------------------------------------------------------------------

  logic [10:0] count, count_next;
  input_t      input_sel, input_sel_next;
  logic        ramp_ext, ramp_ext_next;      // current ramp is a VREF_LAST test
  logic        ramped, ramped_next;          // a ramp has run since release
  logic [4:0]  adapted, adapted_next;        // ramps shared since release
  logic        tripped, tripped_next;
  logic [9:0]  trip_result, trip_result_next;
  logic        hit;

  // k is the counter value in the clock period during which comp_sync, the
  // second synchroniser flop, first reads high, so COMP high before the edge
  // that ends count j gives k = j + 2.
  assign hit = comp_sync && comp_en && !tripped;

  always_comb begin
    count_next       = (count >= 11'(PERIOD - 1)) ? '0 : count + 11'd1;
    input_sel_next   = input_sel;
    ramp_ext_next    = ramp_ext;
    ramped_next      = ramped;
    adapted_next     = adapted;
    tripped_next     = tripped;
    trip_result_next = trip_result;

    // ramp start
    if (count_next == '0) begin
      ramp_ext_next = (input_sel == INPUT_LAST);
      ramped_next   = 1'b1;
      tripped_next  = 1'b0;
    end

    // first synchronised trip
    if (hit) begin
      tripped_next     = 1'b1;
      trip_result_next = trip_code(count);
    end

    // share complete
    if (count_next == 11'(Q_SHARE_OFF) && ramped && !ramp_ext
        && adapted < 5'(ADAPT_RAMPS))
      adapted_next = adapted + 5'd1;

    // The decision at count 1074 sees only shares already complete, so after
    // a release with TEST high ramps 1 to 17 convert VREF_INIT and ramp 18
    // is the first VREF_LAST conversion.
    if (count_next == 11'(SAMPLE_ON)) begin
      if (!test_sync)
        input_sel_next = INPUT_VIN;
      else if (input_sel == INPUT_INIT && adapted >= 5'(ADAPT_RAMPS))
        input_sel_next = INPUT_LAST;
      else
        input_sel_next = INPUT_INIT;
    end

    // Hold one count below the restart, so the release edge enters 1074.
    if (reset_next) begin
      count_next       = 11'(RESULT - 1);
      input_sel_next   = INPUT_VIN;
      ramp_ext_next    = 1'b0;
      ramped_next      = 1'b0;
      adapted_next     = '0;
      tripped_next     = 1'b0;
      trip_result_next = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count       <= 11'(RESULT - 1);
      input_sel   <= INPUT_VIN;
      ramp_ext    <= 1'b0;
      ramped      <= 1'b0;
      adapted     <= '0;
      tripped     <= 1'b0;
      trip_result <= '0;
    end else begin
      count       <= count_next;
      input_sel   <= input_sel_next;
      ramp_ext    <= ramp_ext_next;
      ramped      <= ramped_next;
      adapted     <= adapted_next;
      tripped     <= tripped_next;
      trip_result <= trip_result_next;
    end

  // --------------------------------------------------------------------------
  // Result
  // --------------------------------------------------------------------------

  logic result_load;

  assign result_load = (count_next == 11'(RESULT)) && ramped && !reset_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code      <= '0;
      test_last <= 1'b0;
      valid     <= 1'b0;
    end else begin
      valid <= result_load;
      if (reset_next) begin
        code      <= '0;
        test_last <= 1'b0;
      end else if (result_load) begin
        test_last <= ramp_ext;
        if (tripped)
          code <= trip_result;
        else if (hit)
          code <= trip_code(count);
        else
          code <= ramp_ext ? 10'd0 : 10'(CODE_MAX);
      end
    end

  // --------------------------------------------------------------------------
  // Switch phases
  // --------------------------------------------------------------------------

  // Every phase is decoded from the next state and registered, so each
  // output follows the count held in the counter.
  logic [10:0] c;
  logic        extended, restart, window;

  assign c        = count_next;
  assign extended = ramp_ext_next;
  assign restart  = !ramped_next;
  assign window   = (c >= 11'(SAMPLE_ON)) && (c < 11'(SAMPLE_OFF));

  // reset set
  always_ff @(posedge clk or posedge set_clear)
    if (set_clear) begin
      preset   <= 1'b0;
      ramp_rst <= 1'b0;
      p_ref    <= 1'b0;
      q_share  <= 1'b0;
      az1      <= 1'b0;
      az2      <= 1'b0;
    end else if (reset_next) begin
      preset   <= 1'b1;
      ramp_rst <= 1'b1;
      p_ref    <= 1'b1;
      q_share  <= 1'b1;
      az1      <= 1'b1;
      az2      <= 1'b1;
    end else begin
      preset   <= 1'b0;
      ramp_rst <= (c >= 11'(RESULT)) && (c < 11'(RAMP_RST_OFF));
      p_ref    <= (c >= 11'(RESULT)) && (c < 11'(P_REF_OFF));
      // q_share stays closed from reset through the first share window
      q_share  <= !extended && (((c >= 11'(SAMPLE_ON)) && (c < 11'(Q_SHARE_OFF)))
                                || (restart && c == 11'(RESULT)));
      az1      <= (c >= 11'(RESULT)) && (c < 11'(AZ1_OFF));
      az2      <= (c >= 11'(RESULT)) && (c < 11'(AZ2_OFF));
    end

  // open in reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ramp_on  <= 1'b0;
      q_track  <= 1'b0;
      p_track  <= 1'b0;
      q_hold   <= 1'b0;
      hold_ref <= 1'b0;
      sample   <= 1'b0;
      sel_init <= 1'b0;
      sel_last <= 1'b0;
      comp_en  <= 1'b0;
    end else if (reset_next) begin
      ramp_on  <= 1'b0;
      q_track  <= 1'b0;
      p_track  <= 1'b0;
      q_hold   <= 1'b0;
      hold_ref <= 1'b0;
      sample   <= 1'b0;
      sel_init <= 1'b0;
      sel_last <= 1'b0;
      comp_en  <= 1'b0;
    end else begin
      ramp_on  <= c < 11'(extended ? RAMP_STOP_EXT : RAMP_STOP);
      q_track  <= !extended && (c >= 11'(Q_TRACK_ON)) && (c < 11'(Q_TRACK_OFF));
      p_track  <= !extended && (c >= 11'(P_TRACK_ON)) && (c < 11'(P_TRACK_OFF));
      q_hold   <= extended || (c < 11'(RESULT)) || (c >= 11'(P_REF_OFF));
      hold_ref <= (c < 11'(RESULT)) || (c >= 11'(HOLD_REF_ON));
      sample   <= window && (input_sel_next == INPUT_VIN);
      sel_init <= window && (input_sel_next == INPUT_INIT);
      sel_last <= window && (input_sel_next == INPUT_LAST);
      comp_en  <= c < 11'(RESULT);
    end

endmodule
