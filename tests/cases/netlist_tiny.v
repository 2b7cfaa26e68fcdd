/* Generated in the form Yosys writes */

module tiny(a, b, y, z);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  wire _3_;
  wire _4_;
  assign _3_ = b[0];
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 _5_ (
    .A(_3_),
    .Y(z)
  );
  sky130_fd_sc_hd__conb_1 _6_ (
    .HI(_4_)
  );
endmodule
