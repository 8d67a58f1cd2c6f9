// ----------------------------------------------------------------------------
// phase_table.sv  switch phases of adc_ctrl for a clock-free deck
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module phase_table;

  // VIN_RAMPS conversions of VIN after release, then TEST high until the
  // first VREF_LAST conversion has ended
  parameter int VIN_RAMPS = 16;
  parameter int LAST_PERIOD = VIN_RAMPS + 2;
  parameter int STOP_COUNT  = 1080;
  parameter int TEST_COUNT  = 100;
  parameter int RESET_EDGES = 4;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic test  = 1'b0;
  logic comp  = 1'b0;
  logic ramp_on, ramp_rst, p_track, q_track, p_ref, q_share, q_hold;
  logic preset, az1, az2, sample, hold_ref, sel_init, sel_last, comp_en;

  // COMP stays low: no phase depends on it
  adc_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .comp      (comp),
    .code      (),
    .valid     (),
    .test_last (),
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

  logic [14:0] phases, shown;
  int          edge_number = 0;
  int          period      = -1;
  bit          released    = 1'b0;

  // channel port order of adc_channel
  assign phases = {ramp_on, ramp_rst, p_track, q_track, p_ref, q_share, q_hold, preset,
                   az1, az2, sample, hold_ref, sel_init, sel_last, comp_en};

  always #25 clk = ~clk;

  initial $display("lat %0d", dut.LAT);

  // ----------------------------------------------------------------------------
  // Reset, TEST and the printed table
  // ----------------------------------------------------------------------------

  // Each line is the edge number, the count after it and the 15 phases,
  // printed at the edge after which they changed.
  always @(posedge clk) begin
    #1;
    edge_number++;
    if (edge_number == RESET_EDGES)
      rst_n = 1'b1;
    if (dut.count == 11'd1074 && !released && rst_n) begin
      released = 1'b1;
      period   = 0;
    end else if (released && dut.count == 11'd0)
      period++;
    if (period == VIN_RAMPS && dut.count == 11'(TEST_COUNT))
      test = 1'b1;
    if (edge_number == 1 || phases !== shown) begin
      $display("%0d %0d %b", edge_number, dut.count, phases);
      shown = phases;
    end
    if (period == LAST_PERIOD && dut.count == 11'(STOP_COUNT)) begin
      $display("end");
      $finish(0);
    end
    if (edge_number > (LAST_PERIOD + 2) * 1124 + 100)
      $fatal(1, "no release");
  end

endmodule
