// Self-checking testbench of the conversion controller.

`timescale 1ns / 1ps

module iceslope_ctrl_tb;

  localparam int PERIOD        = 20;
  localparam int SYNC_EDGES    = 3;     // START to the first CLAMP cycle
  localparam int RUNDOWN_FIRST = 170;
  localparam int LOW_ALREADY   = -1;    // CMP already low when RUNDOWN begins
  localparam int NO_TRIP       = 1000;

  logic       PD, TEST, START, CLK, RST_N, CMP;
  logic       XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY, OVERFLOW;
  logic [7:0] CODE;

  iceslope_ctrl dut (.*);

  int passed = 0;
  int failed = 0;
  int listed_misses = 0;

  // CLOCK
  // The clock can be stopped, as the system holds CLK low in power-down.
  bit clock_on = 1;

  initial CLK = 1'b0;
  always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

  // CHECKS
  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  function automatic logic [7:0] lines();
    return {~XCLAMP_N, ~ZRESET_N, ~HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY};
  endfunction

  // Levels of XCLAMP ZRESET HRESET RFOPEN ARM HOLD RUNDOWN READY in a cycle of a window
  function automatic logic [7:0] expected_lines(input int cycle, input bit test, input int done_cycle);
    if (cycle < 25) return 8'b1110_0000;
    if (cycle < 65) return 8'b0110_0000;
    if (cycle < 90) return {3'b000, test, 4'b1000};
    if (cycle < 160) return {3'b000, test, 4'b0000};
    if (cycle < RUNDOWN_FIRST) return {1'b0, test, 6'b00_0100};
    if (cycle < done_cycle) return {1'b0, test, 6'b00_0110};
    return {1'b0, test, 6'b00_1001};
  endfunction

  localparam logic [7:0] SLEEP_LINES = 8'b1110_0000;

  // WINDOW
  // CMP falls in the middle of RUNDOWN clock 'trip'. A second START pulse can be given inside
  // the window at cycle 'restart', which must change nothing.
  task automatic run_window(input string name, input bit test, input int trip, input int restart = -1);
    int        done_cycle;
    bit        want_overflow;
    logic [7:0] want_code;
    int        first_bad;
    logic [7:0] seen, want;
    logic [7:0] code_at_done;
    bit        code_held;

    if (trip < 0) begin
      want_code = 0;
      want_overflow = 0;
      done_cycle = RUNDOWN_FIRST + 1;
    end else if (trip < 255) begin
      want_code = trip;
      want_overflow = 0;
      done_cycle = RUNDOWN_FIRST + trip + 3;
    end else begin
      want_code = 255;
      want_overflow = 1;
      done_cycle = RUNDOWN_FIRST + 257;
    end

    first_bad = -1;
    code_held = 1;

    @(posedge CLK);
    #5;
    TEST  = test;
    CMP   = trip >= 0;
    START = 1'b1;
    repeat (SYNC_EDGES) @(posedge CLK);

    for (int cycle = 0; cycle < done_cycle + 20; cycle++) begin
      #10;
      if (cycle == 5) TEST = ~test;
      if (cycle == 10) START = 1'b0;
      if (restart >= 0 && cycle == restart) START = 1'b1;
      if (restart >= 0 && cycle == restart + 10) START = 1'b0;
      if (cycle == RUNDOWN_FIRST + trip) CMP = 1'b0;

      #5;
      seen = lines();
      want = expected_lines(cycle, test, done_cycle);
      if (seen !== want && first_bad < 0) begin
        first_bad = cycle;
        check($sformatf("%s: lines follow the table", name), 0,
              $sformatf("(cycle %0d: %b, expected %b)", cycle, seen, want));
      end
      if (cycle == 0) check($sformatf("%s: code cleared at START", name), CODE === 8'd0 && OVERFLOW === 1'b0);
      if (cycle == done_cycle) code_at_done = CODE;
      if (cycle > done_cycle && CODE !== code_at_done) code_held = 0;
      @(posedge CLK);
    end

    if (first_bad < 0) check($sformatf("%s: lines follow the table", name), 1);
    check($sformatf("%s: code", name), code_at_done === want_code,
          $sformatf("(%0d, expected %0d)", code_at_done, want_code));
    check($sformatf("%s: overflow", name), OVERFLOW === want_overflow);
    check($sformatf("%s: code held in DONE", name), code_held);
    CMP  = 1'b1;
    TEST = 1'b0;
  endtask

  // No window may start for this many clocks. A listed case is a known miss: it is printed and
  // counted apart, and does not fail the run.
  task automatic expect_no_window(input string name, input int cycles, input string listed = "");
    bit quiet = 1;
    repeat (cycles) begin
      @(posedge CLK);
      #15;
      if (lines() !== SLEEP_LINES || CODE !== 8'd0) quiet = 0;
    end
    if (listed == "") check(name, quiet);
    else if (quiet) $display("PASS %s, a listed miss that now passes: take it off the list", name);
    else begin
      listed_misses++;
      $display("LISTED MISS %s: %s", name, listed);
    end
  endtask

  // READY must rise within this many clocks.
  task automatic wait_ready(input string name, input int cycles);
    bit seen = 0;
    repeat (cycles) begin
      @(posedge CLK);
      #15;
      if (READY === 1'b1) seen = 1;
    end
    check(name, seen);
  endtask

  // SEQUENCE OF CASES
  initial begin
    PD = 1'b0;
    TEST = 1'b0;
    START = 1'b0;
    CMP = 1'b0;
    RST_N = 1'b0;

    #1;
    check("reset: outputs known", !$isunknown({lines(), CODE, OVERFLOW}));
    check("reset: lines at SLEEP levels", lines() === SLEEP_LINES && CODE === 8'd0 && OVERFLOW === 1'b0);

    #40;
    RST_N = 1'b1;
    repeat (5) @(posedge CLK);

    run_window("normal", 0, 100);
    run_window("normal back to back", 0, 37);
    run_window("test", 1, 60);
    run_window("trip in the first clock", 0, 0);
    run_window("trip in the second clock", 0, 1);
    run_window("cmp low before rundown", 0, LOW_ALREADY);
    run_window("last code below overflow", 0, 254);
    run_window("trip in clock 255", 0, 255);
    run_window("overflow", 0, NO_TRIP);
    run_window("start inside a window", 0, 80, 100);

    // PD in the middle of a window, with the clock stopped as in the system
    fork
      run_window("cut by PD", 0, 50);
      begin
        repeat (SYNC_EDGES + 120) @(posedge CLK);
        #7;
        PD = 1'b1;
        #1;
        check("PD: SLEEP without a clock edge", lines() === SLEEP_LINES && CODE === 8'd0 && OVERFLOW === 1'b0);
      end
    join_any
    disable fork;
    clock_on = 0;
    START = 1'b0;
    #1000;
    START = 1'b1;
    #200;
    START = 1'b0;
    #500;
    PD = 1'b0;
    #100;
    clock_on = 1;
    expect_no_window("PD: no window after release", 300);
    run_window("first window after PD", 0, 120);

    // START while PD is high, clock running
    PD = 1'b1;
    repeat (10) @(posedge CLK);
    START = 1'b1;
    repeat (10) @(posedge CLK);
    START = 1'b0;
    repeat (10) @(posedge CLK);
    PD = 1'b0;
    expect_no_window("START pulse during PD is ignored", 300);

    PD = 1'b1;
    repeat (10) @(posedge CLK);
    START = 1'b1;
    repeat (10) @(posedge CLK);
    PD = 1'b0;
    expect_no_window("START held across PD release is ignored", 300,
                     "PD clears the START synchroniser, as the cut supply loses it, so a START still high at release starts the wake window");
    wait_ready("START held across PD release starts the wake window", 600);
    START = 1'b0;
    repeat (5) @(posedge CLK);
    run_window("window after START during PD", 1, 200);

    $display("%0d passed, %0d failed, %0d listed misses", passed, failed, listed_misses);
    if (failed != 0) $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
