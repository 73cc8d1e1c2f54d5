// Conversion sequencer and Wilkinson counter of the Iceslope channel.

`timescale 1ns / 1ps

module iceslope_ctrl (
    input  logic       PD,
    input  logic       TEST,
    input  logic       START,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic       XCLAMP_N,  // clamps and resets are active low, so a controller
    output logic       ZRESET_N,  // in reset or unpowered leaves no analog node floating
    output logic       HRESET_N,
    output logic       RFOPEN,
    output logic       ARM,
    output logic       HOLD,
    output logic       RUNDOWN,
    output logic [7:0] CODE,
    output logic       READY,
    output logic       OVERFLOW
);

  // WINDOW TIMING
  // After a wake the null is still settling 0.3 us after the X clamp opens at ss_cold, so it runs
  // alone for 0.8 us. ARM gives up the 0.5 us, which keeps TRACK at 1.8 us.
  localparam logic [6:0] CLAMP_CYCLES  = 7'd65;
  localparam logic [6:0] XCLAMP_CYCLES = 7'd25;
  localparam logic [6:0] ARM_CYCLES    = 7'd25;
  localparam logic [6:0] TRACK_CYCLES  = 7'd70;
  localparam logic [6:0] HOLD_CYCLES   = 7'd10;

  // Counting starts at the third edge of RUNDOWN and the edge that sees CMP low is not counted,
  // which takes off the synchroniser latency. A trip in the first clock of RUNDOWN then reads 0.
  localparam logic [6:0] COUNT_DELAY   = 7'd2;
  localparam logic [7:0] FULL_SCALE    = 8'd255;

  typedef enum logic [2:0] {
    ST_SLEEP   = 3'd0,
    ST_IDLE    = 3'd1,
    ST_CLAMP   = 3'd2,
    ST_ARM     = 3'd3,
    ST_TRACK   = 3'd4,
    ST_HOLD    = 3'd5,
    ST_RUNDOWN = 3'd6,
    ST_DONE    = 3'd7
  } state_t;

  // RESETS
  // PD clears every flop without a clock, because CLK is stopped in power-down, and because the
  // controller's supply is cut in power-down (cell ctrlpower), so that the flops come back from
  // their reset and not from whatever the supply left in them. ctrlpower holds PD high until the
  // switched supply is up. A release close to an edge only delays IDLE by a clock, since SLEEP and
  // IDLE differ in one bit and every other flop already holds its reset value.
  logic clear_n;
  assign clear_n = RST_N & ~PD;

  // SYNCHRONISERS
  // Cleared with the rest, so a START still high when PD falls starts the wake window.
  logic start_meta, start_sync, start_last;
  logic cmp_meta, cmp_sync;

  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) begin
      {start_meta, start_sync, start_last} <= 3'b000;
      {cmp_meta, cmp_sync} <= 2'b00;
    end else begin
      {start_meta, start_sync, start_last} <= {START, start_meta, start_sync};
      {cmp_meta, cmp_sync} <= {CMP, cmp_meta};
    end
  end

  logic start_rise;
  assign start_rise = start_sync & ~start_last;

  // SEQUENCE
  // The state stays in three flops, as one-hot would add five more to the power-down leakage.
  (* fsm_encoding = "none" *)
  state_t     state;
  state_t     state_next;
  logic [6:0] timer, timer_next;
  logic [7:0] code_next;
  logic       overflow_next;
  logic       test_window, test_next;

  always_comb begin
    state_next    = state;
    timer_next    = timer + 7'd1;
    code_next     = CODE;
    overflow_next = OVERFLOW;
    test_next     = test_window;

    case (state)
      ST_SLEEP: begin
        state_next = ST_IDLE;
        timer_next = '0;
      end

      ST_IDLE, ST_DONE: begin
        timer_next = '0;
        // TEST has no synchroniser, so it must be settled before START rises.
        if (start_rise) begin
          state_next    = ST_CLAMP;
          test_next     = TEST;
          code_next     = '0;
          overflow_next = 1'b0;
        end
      end

      ST_CLAMP:
        if (timer == CLAMP_CYCLES - 7'd1) begin
          state_next = ST_ARM;
          timer_next = '0;
        end

      ST_ARM:
        if (timer == ARM_CYCLES - 7'd1) begin
          state_next = ST_TRACK;
          timer_next = '0;
        end

      ST_TRACK:
        if (timer == TRACK_CYCLES - 7'd1) begin
          state_next = ST_HOLD;
          timer_next = '0;
        end

      ST_HOLD:
        if (timer == HOLD_CYCLES - 7'd1) begin
          state_next = ST_RUNDOWN;
          timer_next = '0;
        end

      ST_RUNDOWN: begin
        timer_next = timer;
        if (!cmp_sync) begin
          state_next = ST_DONE;
        end else if (timer != COUNT_DELAY) begin
          timer_next = timer + 7'd1;
        end else begin
          code_next = CODE + 8'd1;
          if (CODE == FULL_SCALE - 8'd1) begin
            state_next    = ST_DONE;
            overflow_next = 1'b1;
          end
        end
      end
    endcase
  end

  // CONTROL LINES
  // Decoded from the next state and registered, so the lines into the analog never glitch.
  // The three clamp and reset lines leave the flops inverted. A TEST window releases the Z reset
  // and opens Rf with ARM, so HOLDC still follows the step that the switches leave on Z, and
  // closes both again at HOLD.
  localparam logic [7:0] ACTIVE_LOW = 8'b1110_0000;
  logic [7:0] lines_next;  // XCLAMP ZRESET HRESET RFOPEN ARM HOLD RUNDOWN READY

  always_comb begin
    case (state_next)
      ST_SLEEP, ST_IDLE: lines_next = 8'b1110_0000;
      ST_CLAMP:          lines_next = {timer_next < XCLAMP_CYCLES, 7'b110_0000};
      ST_ARM:            lines_next = {3'b000, test_next, 4'b1000};
      ST_TRACK:          lines_next = {3'b000, test_next, 4'b0000};
      ST_HOLD:           lines_next = {1'b0, test_next, 6'b00_0100};
      ST_RUNDOWN:        lines_next = {1'b0, test_next, 6'b00_0110};
      ST_DONE:           lines_next = {1'b0, test_next, 6'b00_1001};
    endcase
  end

  // STATE REGISTERS
  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) begin
      state       <= ST_SLEEP;
      timer       <= '0;
      test_window <= 1'b0;
      CODE        <= '0;
      OVERFLOW    <= 1'b0;
      {XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY} <= 8'b0000_0000;
    end else begin
      state       <= state_next;
      timer       <= timer_next;
      test_window <= test_next;
      CODE        <= code_next;
      OVERFLOW    <= overflow_next;
      {XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN, READY} <= lines_next ^ ACTIVE_LOW;
    end
  end

endmodule
