// Reset test of the conversion controller.

`timescale 1ns / 1ps

module iceslope_ctrl_reset_tb;

  localparam int PERIOD      = 20;
  localparam int CASES       = 8;
  localparam int OUTPUT_BITS = 17;
  localparam int STEP        = 5;     // sampling step, off the clock edges

  int unknowns = 0;
  int samples  = 0;
  int finished = 0;

  // One controller a case, so that each one starts from an unknown state. The case number holds
  // PD, a stopped clock and the level of START, TEST and CMP in its three bits.
  for (genvar index = 0; index < CASES; index++) begin : reset_case
    localparam bit PD_HIGH     = index[0];
    localparam bit CLOCK_HELD  = index[1];
    localparam bit INPUTS_HIGH = index[2];

    logic       PD, TEST, START, CLK, RST_N, CMP;
    logic       XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY, OVERFLOW;
    logic [7:0] CODE;

    iceslope_ctrl dut (.*);

    // CLOCK
    // A held clock stays low, as the system holds it in power-down.
    bit clock_on;

    initial CLK = 1'b0;
    always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

    // SAMPLING
    int case_unknowns = 0;
    int case_samples  = 0;

    task automatic watch(input int duration);
      logic [OUTPUT_BITS-1:0] outputs;
      repeat (duration / STEP) begin
        #STEP;
        outputs = {XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY, OVERFLOW, CODE};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
          if ($isunknown(outputs[bit_index])) case_unknowns++;
        case_samples++;
      end
    endtask

    // SEQUENCE
    // RST_N comes out of an undefined level at power-up. Later it falls again inside a window.
    // Every step is a multiple of 5 ns from 4 ns, so no sample or input edge meets a clock edge.
    initial begin
      PD       = PD_HIGH;
      TEST     = INPUTS_HIGH;
      START    = INPUTS_HIGH;
      CMP      = INPUTS_HIGH;
      clock_on = !CLOCK_HELD;
      RST_N    = 1'bx;
      #3;

      // power-up reset
      RST_N = 1'b0;
      #1;
      watch(200);
      RST_N = 1'b1;
      watch(1000);

      // clock starts
      clock_on = 1'b1;
      watch(2000);

      // reset inside a window
      START = 1'b0;
      watch(200);
      START = 1'b1;
      watch(4000);
      RST_N = 1'b0;
      watch(200);
      RST_N = 1'b1;
      watch(10000);

      $display("reset case PD=%0d CLK held=%0d START/TEST/CMP=%0d: %0d unknown output bits in %0d samples",
               PD_HIGH, CLOCK_HELD, INPUTS_HIGH, case_unknowns, case_samples);
      unknowns += case_unknowns;
      samples  += case_samples;
      finished++;
    end
  end

  // RESULT
  initial begin
    wait (finished == CASES);
    if (samples == 0) $fatal(1, "reset test took no samples");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "reset test did not finish");
  end

endmodule
