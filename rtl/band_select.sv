// Band-select search that picks the VCO bank code for a channel by counting the divided VCO output.
`timescale 1ns / 1ps

module band_select #(
  parameter int HOLD_CYCLES = 64,    // first settle, VTUNE onto the hold point (each 1 to 512)
  parameter int SETTLE_CYCLES = 32,  // settle after each bank change; the switch gate rail needs 0.5 us
  parameter int TIMEOUT_CYCLES = 64  // longest wait for the divided domain to stop
) (
  input  logic       reference_clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic [5:0] channel,
  input  logic       divided_clock,
  output logic [3:0] bank,
  output logic       hold,
  output logic       busy,
  output logic       done,
  output logic       error
);

  // A window of 512 reference cycles (16 us) makes one count 2 MHz at the VCO, so channel n is 1201 + n.
  localparam int WINDOW_CYCLES = 512;
  localparam int COUNT_BITS = 11;
  localparam int TIMER_BITS = $clog2(WINDOW_CYCLES);
  localparam logic [COUNT_BITS-1:0] FIRST_CHANNEL_COUNT = 11'd1201;
  localparam logic [3:0] MIDDLE_CODE = 4'd8;

  // RESETS
  // Reset is asserted asynchronously, so that every output is known while the VCO, and with it the
  // divided clock, is powered down, and even before the reference runs. Each domain releases it
  // through its own two-flop synchroniser.
  logic [1:0] reference_reset_chain;
  logic [1:0] divided_reset_chain;
  logic       reference_reset_n;
  logic       divided_reset_n;

  assign reference_reset_n = reference_reset_chain[1];
  assign divided_reset_n = divided_reset_chain[1];

  always_ff @(posedge reference_clock or negedge reset_n)
    if (!reset_n) reference_reset_chain <= '0;
    else reference_reset_chain <= {reference_reset_chain[0], 1'b1};

  always_ff @(posedge divided_clock or negedge reset_n)
    if (!reset_n) divided_reset_chain <= '0;
    else divided_reset_chain <= {divided_reset_chain[0], 1'b1};

  // COUNTER, DIVIDED DOMAIN
  // The counter clears on the first edge after the enable arrives and counts every edge while it
  // stays high. Running falls one edge after the last count, so the count is frozen by the time the
  // reference domain sees running low.
  logic                  count_enable;
  logic [1:0]            enable_chain;
  logic                  running;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge divided_clock or negedge divided_reset_n)
    if (!divided_reset_n) begin
      enable_chain <= '0;
      running <= 1'b0;
      count <= '0;
    end else begin
      enable_chain <= {enable_chain[0], count_enable};
      running <= enable_chain[1];
      if (enable_chain[1] && !running) count <= COUNT_BITS'(1);
      else if (enable_chain[1] && count != '1) count <= count + 1'b1;
    end

  // SYNCHRONISERS, REFERENCE DOMAIN
  logic [1:0] running_chain;
  logic [2:0] start_chain;  // two synchroniser stages, then the previous value
  logic       running_seen;
  logic       start_rise;

  assign running_seen = running_chain[1];
  assign start_rise = start_chain[1] && !start_chain[2];

  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) begin
      running_chain <= '0;
      start_chain <= '0;
    end else begin
      running_chain <= {running_chain[0], running};
      start_chain <= {start_chain[1:0], start};
    end

  // SEARCH
  // Steps 0 to 3 are the successive approximation from the top bit. Step 4 counts the other code of
  // the pair that step 3 leaves (one above a kept bit, one below a cleared one), and the code whose
  // count lies nearer the target wins.
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, STOP, DECIDE} state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            step;
  logic [COUNT_BITS-1:0] target;
  logic [COUNT_BITS-1:0] measured;
  logic [COUNT_BITS-1:0] last_count;  // count of the code that step 3 tried
  logic [3:0]            last_code;
  logic                  acknowledged;
  logic                  above;
  logic [3:0]            trial_bit;

  assign above = measured > target;
  assign trial_bit = 4'b1000 >> step[1:0];

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    return value > target ? value - target : target - value;
  endfunction

  always_ff @(posedge reference_clock or negedge reference_reset_n)
    if (!reference_reset_n) begin
      state <= IDLE;
      timer <= '0;
      step <= '0;
      target <= '0;
      measured <= '0;
      last_count <= '0;
      last_code <= '0;
      acknowledged <= 1'b0;
      count_enable <= 1'b0;
      bank <= MIDDLE_CODE;
      hold <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start_rise) begin
            target <= FIRST_CHANNEL_COUNT + COUNT_BITS'(channel);
            bank <= 4'b1000;
            step <= '0;
            timer <= TIMER_BITS'(HOLD_CYCLES - 1);
            hold <= 1'b1;
            busy <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            state <= SETTLE;
          end

        // A divided domain still running here was left counting by a clock that stopped.
        SETTLE:
          if (timer != 0) timer <= timer - 1'b1;
          else if (running_seen) begin
            bank <= MIDDLE_CODE;
            hold <= 1'b0;
            busy <= 1'b0;
            done <= 1'b1;
            error <= 1'b1;
            state <= IDLE;
          end else begin
            count_enable <= 1'b1;
            acknowledged <= 1'b0;
            timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
            state <= COUNT;
          end

        COUNT: begin
          if (running_seen) acknowledged <= 1'b1;
          if (timer != 0) timer <= timer - 1'b1;
          else begin
            count_enable <= 1'b0;
            timer <= TIMER_BITS'(TIMEOUT_CYCLES - 1);
            state <= STOP;
          end
        end

        // No acknowledge in the window, or no stop in time, means the divided clock is missing.
        STOP:
          if (!running_seen && acknowledged) begin
            measured <= count;
            state <= DECIDE;
          end else if (!running_seen || timer == 0) begin
            bank <= MIDDLE_CODE;
            hold <= 1'b0;
            busy <= 1'b0;
            done <= 1'b1;
            error <= 1'b1;
            state <= IDLE;
          end else timer <= timer - 1'b1;

        DECIDE: begin
          timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
          state <= SETTLE;
          if (step < 3) begin
            bank <= (above ? bank : bank & ~trial_bit) | (trial_bit >> 1);
            step <= step + 1'b1;
          end else if (step == 3) begin
            last_code <= bank;
            last_count <= measured;
            step <= step + 1'b1;
            if (above && bank == 4'd15) begin
              hold <= 1'b0;
              busy <= 1'b0;
              done <= 1'b1;
              state <= IDLE;
            end else bank <= above ? bank + 1'b1 : bank - 1'b1;
          end else begin
            if (distance(measured) >= distance(last_count)) bank <= last_code;
            hold <= 1'b0;
            busy <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
