// Two controllers under one d_cosim instance, for benches with two channels side by side.

`timescale 1ns / 1ps

// Icarus runs once in an ngspice process, so two channels share this one module.
module iceslope_ctrl_pair (
    input  logic       PD_A,      // each channel's PD comes from its own supply switch
    input  logic       PD_B,
    input  logic       TEST,
    input  logic       START,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP_A,
    input  logic       CMP_B,
    output logic [6:0] LINES_A,   // XCLAMP_N ZRESET_N HRESET_N RFOPEN ARM HOLD RUNDOWN
    output logic [7:0] CODE_A,
    output logic       READY_A,
    output logic       OVERFLOW_A,
    output logic [6:0] LINES_B,
    output logic [7:0] CODE_B,
    output logic       READY_B,
    output logic       OVERFLOW_B
);

  iceslope_ctrl channel_a (
      .PD(PD_A), .TEST(TEST), .START(START), .CLK(CLK), .RST_N(RST_N), .CMP(CMP_A),
      .XCLAMP_N(LINES_A[6]), .ZRESET_N(LINES_A[5]), .HRESET_N(LINES_A[4]), .RFOPEN(LINES_A[3]),
      .ARM(LINES_A[2]), .HOLD(LINES_A[1]), .RUNDOWN(LINES_A[0]),
      .CODE(CODE_A), .READY(READY_A), .OVERFLOW(OVERFLOW_A));

  iceslope_ctrl channel_b (
      .PD(PD_B), .TEST(TEST), .START(START), .CLK(CLK), .RST_N(RST_N), .CMP(CMP_B),
      .XCLAMP_N(LINES_B[6]), .ZRESET_N(LINES_B[5]), .HRESET_N(LINES_B[4]), .RFOPEN(LINES_B[3]),
      .ARM(LINES_B[2]), .HOLD(LINES_B[1]), .RUNDOWN(LINES_B[0]),
      .CODE(CODE_B), .READY(READY_B), .OVERFLOW(OVERFLOW_B));

endmodule
