// ----------------------------------------------------------------------------
// adc_ctrl_cosim.sv  adc_ctrl in two vectors for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps ports in declaration order, each vector most significant bit
// first, so one input and one output vector keep the bridge order fixed.
module adc_ctrl_cosim #(
  parameter int LAT = 6
) (
  input  logic [3:0]  din,
  output logic [26:0] dout
);

  adc_ctrl #(.LAT(LAT)) ctrl (
    .clk       (din[3]),
    .rst_n     (din[2]),
    .test      (din[1]),
    .comp      (din[0]),
    .code      (dout[26:17]),
    .valid     (dout[16]),
    .test_last (dout[15]),
    .ramp_on   (dout[14]),
    .ramp_rst  (dout[13]),
    .p_track   (dout[12]),
    .q_track   (dout[11]),
    .p_ref     (dout[10]),
    .q_share   (dout[9]),
    .q_hold    (dout[8]),
    .preset    (dout[7]),
    .az1       (dout[6]),
    .az2       (dout[5]),
    .sample    (dout[4]),
    .hold_ref  (dout[3]),
    .sel_init  (dout[2]),
    .sel_last  (dout[1]),
    .comp_en   (dout[0])
  );

endmodule
