/* Written for tests/test_verilog_spice.py in the form of Yosys's write_verilog */
module tie_bus(B, CLK, A, Q, R);
  input A;
  wire A;
  input [1:0] B;
  wire [1:0] B;
  input CLK;
  wire CLK;
  output Q;
  wire Q;
  output [1:0] R;
  wire [1:0] R;
  wire _0_;
  wire \held[0] ;
  (* src = "tie_bus.sv:9.3" *)
  sg13g2_nand2_1 _1_ (
    .A(A),
    .B(B[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \held[0]$_DFF_PN0_  (
    .CLK(CLK),
    .D(_0_),
    .Q(\held[0] ),
    .RESET_B(B[0])
  );
  sg13g2_tiehi _2_ (
    .L_HI(R[1])
  );
  sg13g2_dfrbp_1 _3_ (
    .CLK(CLK),
    .D(\held[0] ),
    .Q(Q),
    .Q_N(),
    .RESET_B(1'h1)
  );
  assign R[0] = \held[0] ;
endmodule
