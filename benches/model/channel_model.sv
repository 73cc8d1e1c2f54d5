// Channel model and controller RTL converting a list of charges, one window each.

`timescale 1ns / 1ps

module channel_model;

  // BENCH TIMING
  // START every 10 us from 2 us, the charge 2 us after START as a rectangle of 400 ns at half
  // amplitude with 5 ns edges, as in the transistor channel bench, and CODE read 0.5 us before the
  // next START. The transistor bench sizes its windows by their charge to save time; the model's
  // windows cost nothing, so they keep one period. +width_ns gives another collection time, at most 1 us, since a longer pulse would
  // still run when TRACK ends.
  localparam real FIRST_NS  = 2000.0;
  localparam real PERIOD_NS = 10000.0;
  localparam real DELAY_NS  = 2000.0;
  localparam real EDGE_NS   = 5.0;
  localparam int  EDGE_STEPS = 20;

  real width_ns = 400.0;

  logic       clk = 1'b0, rst_n = 1'b1, start = 1'b0, pd = 1'b0, test = 1'b0;
  logic       xclamp_n, zreset_n, hreset_n, rfopen, arm, hold, rundown, cmp;
  logic [7:0] code;
  logic       ready, overflow;
  real        i_det = 0.0;
  real        v_inj = 0.5;

  iceslope_ctrl controller (
      .PD(pd), .TEST(test), .START(start), .CLK(clk), .RST_N(rst_n), .CMP(cmp),
      .XCLAMP_N(xclamp_n), .ZRESET_N(zreset_n), .HRESET_N(hreset_n), .RFOPEN(rfopen),
      .ARM(arm), .HOLD(hold), .RUNDOWN(rundown), .CODE(code), .READY(ready), .OVERFLOW(overflow)
  );

  iceslope_channel channel (
      .i_det(i_det), .v_inj(v_inj), .PD(pd), .TEST(test), .XCLAMP_N(xclamp_n), .ZRESET_N(zreset_n),
      .HRESET_N(hreset_n), .RFOPEN(rfopen), .ARM(arm), .HOLD(hold), .RUNDOWN(rundown), .CMP(cmp)
  );

  // CLOCK AND RESET
  initial begin
    #5.5;
    forever begin
      clk = 1'b1;
      #10;
      clk = 1'b0;
      #10;
    end
  end

  initial begin
    #20.5 rst_n = 1'b0;
    #480 rst_n = 1'b1;
  end

  // DETECTOR PULSE
  task automatic pulse(input real charge);
    real amplitude;
    amplitude = charge / (width_ns * 1e-9);
    for (int k = 1; k <= EDGE_STEPS; k++) begin
      #(EDGE_NS / EDGE_STEPS);
      i_det = amplitude * k / EDGE_STEPS;
    end
    #(width_ns - EDGE_NS);
    for (int k = EDGE_STEPS - 1; k >= 0; k--) begin
      #(EDGE_NS / EDGE_STEPS);
      i_det = amplitude * k / EDGE_STEPS;
    end
  endtask

  // WINDOWS
  string file_name;
  int    file, window;
  real   charge_pc, window_start;

  initial begin
    void'($value$plusargs("width_ns=%f", width_ns));
    if (width_ns < 2.0 * EDGE_NS || width_ns > 1000.0) begin
      $display("channel_model: width_ns %.1f outside 10 ns to 1 us", width_ns);
      $fatal(1);
    end
    if (!$value$plusargs("charges=%s", file_name)) begin
      $display("channel_model: no +charges=FILE");
      $fatal(1);
    end
    file = $fopen(file_name, "r");
    if (file == 0) begin
      $display("channel_model: cannot read %s", file_name);
      $fatal(1);
    end

    #(FIRST_NS);
    window = 0;
    while ($fscanf(file, "%f", charge_pc) == 1) begin
      window++;
      window_start = $realtime;
      fork
        begin
          start = 1'b1;
          #100 start = 1'b0;
        end
        begin
          #(DELAY_NS) pulse(charge_pc * 1e-12);
        end
      join
      #(window_start + PERIOD_NS - 500.0 - $realtime);
      $display("window %0d charge_pc %.6f code %0d ready %0d overflow %0d", window, charge_pc, code, ready, overflow);
      #500;
    end
    $fclose(file);
    if (window == 0) begin
      $display("channel_model: %s holds no charge", file_name);
      $fatal(1);
    end
    $finish;
  end

endmodule
