// Port list for tests/test_verilog_spice.py.

module tie_bus (
    input  logic       A,
    input  logic [1:0] B,  // a bus, first index high
    input  logic       CLK,
    output logic       Q,
    output logic [1:0] R
);
endmodule
