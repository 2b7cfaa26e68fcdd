// SAR controller for d_cosim

`timescale 1ns / 1ps

// Keep one input vector because vlnggen reorders separate ports. The outputs are split at bit 31,
// because the ngspice shim tests output bits with an int shift, which fails above bit 30. Verilator
// keeps the declared order of two vectors of the same C++ type, so d_cosim still sees out[54:0]
// from its most significant bit down.
module sar_logic_cosim (
  input  logic [3:0]  in,
  output logic [23:0] out_high,
  output logic [30:0] out_low
);

  logic [54:0] out;

  assign out_high = out[54:31];
  assign out_low  = out[30:0];

  sar_logic core (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .cmp_a    (in[2]),
    .cmp_b    (in[3]),
    .sample   (out[0]),
    .short    (out[1]),
    .clk_a    (out[2]),
    .clk_b    (out[3]),
    .pump_a   (out[4]),
    .pump_b   (out[5]),
    .coarse_a (out[6]),
    .coarse_b (out[7]),
    .dp_h     (out[16:8]),
    .dp_l     (out[25:17]),
    .dn_h     (out[34:26]),
    .dn_l     (out[43:35]),
    .data     (out[53:44]),
    .valid    (out[54])
  );

endmodule
