// ----------------------------------------------------------------------------
// sar_ctrl_cosim.sv
// Single-vector wrapper of sar_ctrl for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// The d_cosim model numbers the bits of each vector from the most
// significant one down: the first node of the instance's input list is
// din[2] and the first node of its output list is dout[30].
//
// Bit order of din, d_cosim input 0 to 2:
//   din[2]      COMP
//   din[1]      PD
//   din[0]      CLK
//
// Bit order of dout, d_cosim output 0 to 30:
//   dout[30]    SAMPLE
//   dout[29]    CMPCLK
//   dout[28:21] UP[8:1]
//   dout[20:13] DN[8:1]
//   dout[12]    DMP
//   dout[11]    DMN
//   dout[10:1]  DOUT[9:0]
//   dout[0]     DRDY

module sar_ctrl_cosim (
    input  wire [2:0]  din,
    output wire [30:0] dout
);

  sar_ctrl control (
      .CLK   (din[0]),
      .PD    (din[1]),
      .COMP  (din[2]),
      .SAMPLE(dout[30]),
      .CMPCLK(dout[29]),
      .UP    (dout[28:21]),
      .DN    (dout[20:13]),
      .DMP   (dout[12]),
      .DMN   (dout[11]),
      .DOUT  (dout[10:1]),
      .DRDY  (dout[0])
  );

endmodule

`default_nettype wire
