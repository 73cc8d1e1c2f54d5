// Self-checking testbench of the conversion controller running the channel model.

`timescale 1ns / 1ps

module iceslope_system_tb;

  localparam int  PERIOD        = 20;       // CLK, ns
  localparam real CHARGE_DELAY  = 2000.0;   // START to the detector pulse, ns
  localparam real PULSE_WIDTH   = 400.0;    // at half amplitude, ns
  localparam int  RUNDOWN_FIRST = 170;
  localparam int  READY_LAST    = 430;      // DONE by 8.6 us
  localparam int  WINDOW_CYCLES = 520;      // no READY by then is a failed window
  localparam real LINE_TOLERANCE = 1.5;     // LSB, code against the model's ideal line
  localparam real REPEAT_TOLERANCE = 1.0;   // LSB, code against an earlier window of the same charge

  localparam real OVER_RANGE_PC = 24.0;
  localparam real INJ_REST = 0.5;           // V against VREF, as the model takes voltages
  localparam real INJ_STEP = 1.0;           // V, falling

  // Charges across the range, lowest first
  localparam int CHARGES = 8;

  real charge_pc_of [CHARGES];

  initial charge_pc_of = '{0.25, 1.0, 4.4, 7.8, 11.2, 14.6, 18.0, 19.0};

  logic       PD, TEST, START, CLK, RST_N, CMP;
  logic       XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY, OVERFLOW;
  logic [7:0] CODE;
  real        i_det, v_inj;

  iceslope_ctrl controller (.*);

  iceslope_channel channel (
      .i_det, .v_inj, .PD, .TEST, .XCLAMP_N, .ZRESET_N, .HRESET_N, .RFOPEN, .ARM, .HOLD,
      .RUNDOWN, .CMP
  );

  // CLOCK
  // The system holds CLK low in power-down.
  bit clock_on = 1;

  initial CLK = 1'b0;
  always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

  // CHECKS
  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // XCLAMP ZRESET HRESET RFOPEN ARM HOLD RUNDOWN READY, 1 where asserted (a clamp closed)
  function automatic logic [7:0] lines();
    return {~XCLAMP_N, ~ZRESET_N, ~HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY};
  endfunction

  localparam logic [7:0] REST_LINES = 8'b1110_0000;

  function automatic logic [7:0] rundown_lines(input bit test);
    return {1'b0, test, 6'b00_0110};
  endfunction

  function automatic logic [7:0] done_lines(input bit test);
    return {1'b0, test, 6'b00_1001};
  endfunction

  // Line levels in each cycle of a window up to RUNDOWN
  function automatic logic [7:0] window_lines(input int cycle, input bit test);
    if (cycle < 25) return 8'b1110_0000;                   // CLAMP
    if (cycle < 65) return 8'b0110_0000;                   // CLAMP, X clamp open
    if (cycle < 90) return {3'b000, test, 4'b1000};        // ARM
    if (cycle < 160) return {3'b000, test, 4'b0000};       // TRACK
    if (cycle < RUNDOWN_FIRST) return {1'b0, test, 6'b00_0100};  // HOLD
    return rundown_lines(test);
  endfunction

  // MODEL LINE
  // Codes from the model's own parameters: the held peak of the bench's pulse through the conveyor
  // lag, Rf and Cf and the peak detector lag, stepped in 0.1 ns, plus the pedestal, the peak
  // detector offset and Z rest level on the hold capacitor, and the comparator delay in clocks.
  // A rule of thumb for the lags (1 LSB at 18 pC for 5 ns) left 1.6 LSB at 18 pC.
  function automatic real lsb_volts();
    return channel.i_rundown * PERIOD * 1.0e-9 / channel.chold;
  endfunction

  function automatic real lsb_fc();
    real width = PULSE_WIDTH * 1.0e-9;
    real volts_per_coulomb = channel.conveyor_gain * channel.rf / width
                             * (1.0 - $exp(-width / (channel.rf * channel.cf)));
    return lsb_volts() / volts_per_coulomb * 1.0e15;
  endfunction

  function automatic real offset_code();
    return (channel.pedestal + channel.peak_offset + channel.z_rest) / lsb_volts()
           + channel.cmp_delay / (PERIOD * 1.0e-9);
  endfunction

  function automatic real held_peak(input real charge_pc);
    real dt = 0.1e-9;
    real amplitude = charge_pc * 1.0e-12 / (PULSE_WIDTH * 1.0e-9);
    real conveyed = 0.0, z = 0.0, held = 0.0, current, time_ns;
    for (int index = 0; index < 8000; index++) begin
      time_ns = index * 0.1;
      if (time_ns < 5.0) current = amplitude * time_ns / 5.0;
      else if (time_ns < PULSE_WIDTH) current = amplitude;
      else if (time_ns < PULSE_WIDTH + 5.0) current = amplitude * (PULSE_WIDTH + 5.0 - time_ns) / 5.0;
      else current = 0.0;
      conveyed = channel.conveyor_gain * current
                 + (conveyed - channel.conveyor_gain * current) * $exp(-dt / channel.conveyor_lag);
      z = conveyed * channel.rf + (z - conveyed * channel.rf) * $exp(-dt / (channel.rf * channel.cf));
      if (z > held) held = z + (held - z) * $exp(-dt / channel.peak_lag);
    end
    return held;
  endfunction

  function automatic real ideal_code(input real charge_pc);
    return offset_code() + held_peak(charge_pc) / lsb_volts();
  endfunction

  // The INJ step is held on Cf with Rf open, so it has no corner to lose.
  function automatic real injected_pc();
    return channel.c_inj * INJ_STEP * 1.0e12;
  endfunction

  function automatic real ideal_test_code();
    return offset_code() + INJ_STEP * channel.c_inj * channel.conveyor_gain / channel.cf / lsb_volts();
  endfunction

  // STIMULUS
  // Edges of 5 ns in 1 ns steps, each at its midpoint level, so the charge is exact.
  task automatic detector_pulse(input real charge_pc);
    real amplitude = charge_pc * 1.0e-12 / (PULSE_WIDTH * 1.0e-9);
    for (int step = 0; step < 5; step++) begin
      i_det = amplitude * (step + 0.5) / 5.0;
      #1;
    end
    i_det = amplitude;
    #(PULSE_WIDTH - 5.0);
    for (int step = 0; step < 5; step++) begin
      i_det = amplitude * (4.5 - step) / 5.0;
      #1;
    end
    i_det = 0.0;
  endtask

  task automatic inject_step();
    real rest = v_inj;
    for (int step = 0; step < 5; step++) begin
      v_inj = rest - INJ_STEP * (step + 0.5) / 5.0;
      #1;
    end
    v_inj = rest - INJ_STEP;
  endtask

  // WINDOW
  // START rises 7 ns after a clock edge, and the window begins at the third edge after it
  // (two synchroniser flops and the state register), 53 ns later. A second START pulse can be
  // given at cycle 'restart' of the window.
  int  result_code;
  bit  result_overflow;
  bit  result_ready;
  int  result_ready_cycle;
  real result_start_time;

  real rundown_rise, cmp_fall;
  bit  cmp_fell;

  always @(posedge RUNDOWN) begin
    rundown_rise = $realtime;
    cmp_fell = 1'b0;
  end

  always @(negedge CMP) begin
    if (RUNDOWN && !cmp_fell) begin
      cmp_fall = $realtime;
      cmp_fell = 1'b1;
    end
  end

  task automatic run_window(input string name, input real charge_pc, input bit test,
                            input int restart = -1,
                            input int tail = 20);
    real        window_start;
    int         first_bad = -1;
    logic [7:0] seen, want, first_seen, first_want;
    bit         cleared = 1;
    bit         held = 1;
    int         done_cycle = -1;
    logic [7:0] done_code;
    bit         cmp_low_at_rundown;

    @(posedge CLK);
    #7;
    TEST  = test;
    START = 1'b1;
    result_start_time = $realtime;
    window_start = $realtime + 53.0;

    fork
      begin
        #(10 * PERIOD) START = 1'b0;
      end
      begin
        if (test) begin
          #(CHARGE_DELAY) inject_step();
        end else if (charge_pc > 0.0) begin
          #(CHARGE_DELAY) detector_pulse(charge_pc);
        end
      end
      begin
        if (restart >= 0) begin
          #(window_start - $realtime + restart * PERIOD) START = 1'b1;
          #(10 * PERIOD) START = 1'b0;
        end
      end
      begin
        #(window_start - $realtime + PERIOD / 2);
        for (int cycle = 0; cycle < WINDOW_CYCLES && (done_cycle < 0 || cycle <= done_cycle + tail); cycle++) begin
          seen = lines();
          if (cycle == RUNDOWN_FIRST) cmp_low_at_rundown = !CMP;
          if (cycle < RUNDOWN_FIRST) want = window_lines(cycle, test);
          else if (done_cycle < 0 && seen === done_lines(test)) done_cycle = cycle;
          if (cycle >= RUNDOWN_FIRST) want = done_cycle < 0 ? rundown_lines(test) : done_lines(test);
          if (seen !== want && first_bad < 0) begin
            first_bad  = cycle;
            first_seen = seen;
            first_want = want;
          end
          if (cycle < RUNDOWN_FIRST && (CODE !== 8'd0 || OVERFLOW !== 1'b0)) cleared = 0;
          if (cycle == done_cycle) done_code = CODE;
          if (done_cycle >= 0 && cycle > done_cycle && CODE !== done_code) held = 0;
          #(PERIOD);
        end
      end
    join

    result_code        = CODE;
    result_overflow    = OVERFLOW;
    result_ready       = done_cycle >= 0;
    result_ready_cycle = done_cycle;

    // sequence and result
    if (first_bad < 0)
      check($sformatf("%s: line sequence", name), 1, "every cycle at its level");
    else
      check($sformatf("%s: line sequence", name), 0,
            $sformatf("cycle %0d: %b, expected %b (XCLAMP ZRESET HRESET RFOPEN ARM HOLD RUNDOWN READY)",
                      first_bad, first_seen, first_want));
    if (done_cycle >= 0)
      check($sformatf("%s: READY by 8.6 us", name), done_cycle <= READY_LAST,
            $sformatf("READY at cycle %0d (%.2f us)", done_cycle, done_cycle * PERIOD / 1000.0));
    else
      check($sformatf("%s: READY by 8.6 us", name), 0, "no READY");
    check($sformatf("%s: result cleared at START", name), cleared,
          "CODE 0 and OVERFLOW low from START to RUNDOWN");
    check($sformatf("%s: result held in DONE", name), done_cycle >= 0 && held,
          $sformatf("CODE %0d for %0d cycles", CODE, tail));

    // The count runs from the RUNDOWN edge and stops in the clock where CMP falls.
    begin
      int  expected;
      bit  expect_overflow;
      bit  ok;
      real trip_clocks;
      if (cmp_fell) begin
        trip_clocks = (cmp_fall - rundown_rise) / PERIOD;
      end else if (cmp_low_at_rundown) begin
        trip_clocks = 0.0;
      end else begin
        trip_clocks = 1000.0;
      end
      expected = $floor(trip_clocks);
      expect_overflow = expected >= 255;
      if (expect_overflow) expected = 255;
      ok = result_ready && CODE == expected && OVERFLOW == expect_overflow;
      // CMP falling on a clock edge may be taken in either clock.
      if (!expect_overflow && trip_clocks - expected < 0.05 && expected > 0)
        ok = ok || (result_ready && CODE == expected - 1 && OVERFLOW == 1'b0);
      check($sformatf("%s: count of the rundown", name), ok,
            $sformatf("CODE %0d OVERFLOW %0d, expected %0d OVERFLOW %0d from CMP falling %.2f clocks into RUNDOWN",
                      CODE, OVERFLOW, expected, expect_overflow, trip_clocks));
    end
  endtask

  // RESULTS
  int code_of_charge [CHARGES];

  function automatic int charge_index(input real charge_pc);
    for (int index = 0; index < CHARGES; index++)
      if (charge_pc_of[index] == charge_pc) return index;
    $fatal(1, "charge %.2f pC is not one of the range", charge_pc);
  endfunction

  task automatic check_repeat(input string name, input real charge_pc);
    int earlier = code_of_charge[charge_index(charge_pc)];
    check($sformatf("%s: code as before", name),
          result_ready && !result_overflow && (result_code - earlier) <= REPEAT_TOLERANCE
              && (earlier - result_code) <= REPEAT_TOLERANCE,
          $sformatf("%0d, earlier window of %.2f pC %0d, tolerance %.1f LSB", result_code, charge_pc,
                    earlier, REPEAT_TOLERANCE));
  endtask

  task automatic check_line(input string name, input real charge_pc, input real ideal);
    real error = result_code - ideal;
    check($sformatf("%s: code on the model line", name),
          result_ready && !result_overflow && error <= LINE_TOLERANCE && -error <= LINE_TOLERANCE,
          $sformatf("%0d against %.2f for %.2f pC, error %.2f LSB, tolerance %.1f LSB", result_code,
                    ideal, charge_pc, error, LINE_TOLERANCE));
  endtask

  // SEQUENCE OF CASES
  real pd_time, release_time;
  bit  quiet;

  initial begin
    PD    = 1'b0;
    TEST  = 1'b0;
    START = 1'b0;
    RST_N = 1'b0;
    i_det = 0.0;
    v_inj = INJ_REST;

    #100;
    RST_N = 1'b1;
    #1000;

    $display("model line: LSB %.2f fC without the lags, offset %.2f LSB, test window %.2f LSB",
             lsb_fc(), offset_code(), ideal_test_code());

    // codes across the range
    for (int index = 0; index < CHARGES; index++) begin
      string name;
      name = $sformatf("charge %.2f pC", charge_pc_of[index]);
      run_window(name, charge_pc_of[index], 0);
      code_of_charge[index] = result_code;
      check_line(name, charge_pc_of[index], ideal_code(charge_pc_of[index]));
    end
    begin
      bit    rising;
      string codes;
      rising = 1;
      codes = "";
      for (int index = 0; index < CHARGES; index++) begin
        codes = {codes, $sformatf(" %0d", code_of_charge[index])};
        if (index > 0 && code_of_charge[index] <= code_of_charge[index - 1]) rising = 0;
      end
      check("range: codes rise with charge", rising, {"codes", codes});
    end

    // empty window
    run_window("empty window", 0.0, 0);
    check("empty window: code within 0 to 6", result_ready && !result_overflow && result_code <= 6,
          $sformatf("%0d, OVERFLOW %0d", result_code, result_overflow));

    // over range, then a normal window
    run_window($sformatf("over range %.2f pC", OVER_RANGE_PC), OVER_RANGE_PC, 0);
    check("over range: OVERFLOW and CODE 255", result_ready && result_overflow && result_code == 255,
          $sformatf("CODE %0d, OVERFLOW %0d", result_code, result_overflow));
    run_window("after over range 7.80 pC", 7.8, 0);
    check("after over range: OVERFLOW cleared", result_ready && !result_overflow,
          $sformatf("OVERFLOW %0d", result_overflow));
    check_repeat("after over range 7.80 pC", 7.8);

    // test window, INJ back to rest while the Z reset is closed
    run_window("test window", 0.0, 1);
    check_line("test window", injected_pc(), ideal_test_code());
    v_inj = INJ_REST;
    TEST = 1'b0;
    #1000;

    // PD in the middle of a window
    @(posedge CLK);
    #7;
    START = 1'b1;
    fork
      #(10 * PERIOD) START = 1'b0;
      #(CHARGE_DELAY) detector_pulse(11.2);
    join_none
    #(CHARGE_DELAY + 200.0 - 3.0);
    check("PD in TRACK: window running", ARM === 1'b0 && HOLD === 1'b0 && XCLAMP_N === 1'b1,
          $sformatf("lines %b before PD", lines()));
    PD = 1'b1;
    pd_time = $realtime;
    #0.001;
    check("PD in TRACK: lines at rest at once",
          lines() === REST_LINES && CODE === 8'd0 && OVERFLOW === 1'b0,
          $sformatf("lines %b, CODE %0d, OVERFLOW %0d 1 ps after PD", lines(), CODE, OVERFLOW));
    #(PERIOD / 2);
    clock_on = 0;
    quiet = 1;
    repeat (100) begin
      #50;
      if (READY !== 1'b0 || lines() !== REST_LINES || CMP !== 1'b0) quiet = 0;
      if ($realtime > pd_time + 2000.0 && $realtime < pd_time + 2300.0) START = 1'b1;
      else START = 1'b0;
    end
    check("PD: no READY, lines at rest and CMP low for 5 us", quiet,
          $sformatf("READY %b, lines %b, CMP %b at the end, START pulsed meanwhile", READY, lines(), CMP));

    // wake: the window starts at PD release
    PD = 1'b0;
    release_time = $realtime;
    clock_on = 1;
    run_window("wake 11.20 pC", 11.2, 0);
    check_repeat("wake 11.20 pC", 11.2);
    check("wake 11.20 pC: READY by 10 us after PD release",
          result_ready && result_start_time + 53.0 + result_ready_cycle * PERIOD - release_time <= 10000.0,
          $sformatf("%.2f us", (result_start_time + 53.0 + result_ready_cycle * PERIOD - release_time) / 1000.0));

    // START during RUNDOWN
    run_window("START in RUNDOWN 14.60 pC", 14.6, 0, 220, 150);
    check_repeat("START in RUNDOWN 14.60 pC", 14.6);

    // START while PD is high
    @(posedge CLK);
    #7;
    PD = 1'b1;
    #(PERIOD / 2);
    clock_on = 0;
    #1000;
    START = 1'b1;
    #200;
    START = 1'b0;
    #1000;
    PD = 1'b0;
    clock_on = 1;
    quiet = 1;
    repeat (100) begin
      #20;
      if (lines() !== REST_LINES || CODE !== 8'd0) quiet = 0;
    end
    check("START during PD: no window after release", quiet,
          $sformatf("lines %b, CODE %0d 2 us after release", lines(), CODE));

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "controller bench did not finish");
  end

endmodule
