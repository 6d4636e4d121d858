// Start-up sequencer
`timescale 1ps/1ps

module sequencer #(
  parameter int LMS_CYCLES       = 4096,
  parameter int ACQUIRE_CYCLES   = 1024,
  parameter int FAST_CYCLES      = 2048,
  parameter int LOCK_WAIT_CYCLES = 4096,
  parameter int RETRY_LIMIT      = 3
) (
  input  wire         clk_ref,
  input  wire         rst_n,
  input  wire         enable,
  input  wire         start,
  input  wire         force_band,
  input  wire         preset_mode,
  input  wire         lms_en,
  input  wire         fractional,
  input  wire  [15:0] bias_wait,
  input  wire         channel_write,
  input  wire  [12:0] target,
  input  wire  [12:0] count_low,
  input  wire  [12:0] count_high,
  input  wire         reach_valid,
  input  wire         search_done,
  input  wire         search_fail,
  input  wire         locked,
  input  wire         monitor_fail,
  output logic [2:0]  state,
  output logic        search_start,
  output logic        gain_load,
  output logic        closed,
  output logic        adapt,
  output logic        dither,
  output logic        monitor_enable,
  output logic        preset,
  output logic        fast,
  output logic        lock_timeout
);

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] BIAS   = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] CLOSED = 3'd3;
  localparam logic [2:0] LMS    = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;

  localparam int RETRY_BITS = $clog2(RETRY_LIMIT + 1);

  logic [15:0]           timer;
  logic [RETRY_BITS-1:0] retries;
  logic                  searching_allowed;
  logic                  out_of_reach;
  logic                  calibrate;
  logic                  lock_overdue;

  assign searching_allowed = !force_band && !preset_mode;
  assign out_of_reach      = reach_valid && (target < count_low || target > count_high);
  assign calibrate         = lms_en && !preset_mode;
  assign lock_overdue      = state == CLOSED && !locked && searching_allowed && !search_fail &&
                             timer >= 16'(LOCK_WAIT_CYCLES - 1);

  // Step through the states
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      timer        <= '0;
      retries      <= '0;
      lock_timeout <= 1'b0;
      search_start <= 1'b0;
      gain_load    <= 1'b0;
    end else begin
      search_start <= 1'b0;
      gain_load    <= 1'b0;
      if (timer != '1)
        timer <= timer + 1'b1;
      if (!enable) begin
        state        <= RESET;
        lock_timeout <= 1'b0;
      end else if (start) begin
        state        <= BIAS;
        timer        <= '0;
        retries      <= '0;
        lock_timeout <= 1'b0;
        gain_load    <= 1'b1;
      end else begin
        if (channel_write)
          retries <= '0;
        case (state)
          BIAS:
            if (timer >= bias_wait) begin
              if (searching_allowed) begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end else begin
                state <= CLOSED;
                timer <= '0;
              end
            end

          SEARCH:
            if (channel_write) begin
              search_start <= 1'b1;
            end else if (search_done) begin
              state <= CLOSED;
              timer <= '0;
            end

          CLOSED, LMS, LOCKED:
            // Search again for a channel beyond the band's reach or a failed count
            if (searching_allowed && ((channel_write && out_of_reach) ||
                                      (state == LOCKED && monitor_fail))) begin
              state        <= SEARCH;
              search_start <= 1'b1;
              retries      <= '0;
              lock_timeout <= 1'b0;
            end else if (state == CLOSED) begin
              if (locked) begin
                state        <= calibrate ? LMS : LOCKED;
                timer        <= '0;
                lock_timeout <= 1'b0;
                if (!calibrate)
                  retries <= '0;
              end else if (lock_overdue && !lock_timeout) begin
                // Search again when the loop stays unlocked, because the ring may have moved since the
                // search counted it. The tries are bounded, so a DTC too short still walks G to its rail.
                if (retries != RETRY_BITS'(RETRY_LIMIT)) begin
                  state        <= SEARCH;
                  search_start <= 1'b1;
                  retries      <= retries + 1'b1;
                end else begin
                  lock_timeout <= 1'b1;
                end
              end
            end else if (!locked) begin
              state <= CLOSED;
              timer <= '0;
            end else if (state == LMS && (!calibrate || timer == 16'(LMS_CYCLES - 1))) begin
              state   <= LOCKED;
              retries <= '0;
            end

          default:
            state <= RESET;
        endcase
      end
    end
  end

  assign closed         = state == CLOSED || state == LMS || state == LOCKED;
  // Calibrate also when the loop has not locked after ACQUIRE_CYCLES
  // A DTC gain far off keeps the pattern error above tau_AD, so the loop can't lock before G is near
  // its value, and a DTC too short never locks: G must still reach its rail to raise cal_fail.
  assign adapt          = calibrate && (state == LMS || state == LOCKED ||
                                        (state == CLOSED && timer >= 16'(ACQUIRE_CYCLES)));
  // Calibrate G on an integer channel through the accumulator's dither pairs, in the LMS state alone
  // The channel itself gives the LMS no sign, and in LOCKED it stays free of the pairs' pattern.
  assign dither         = calibrate && !fractional && state == LMS;
  assign monitor_enable = state == LOCKED;
  assign preset         = !closed;
  // Bypass the ring's bias filter over the first part of the bias wait
  // The generator charges the filter with its own unit current, which took up to 6.7 us at ss and -40 C,
  // so the bypass holds for 2,048 cycles (8.2 us).
  assign fast           = state == BIAS && timer < 16'(FAST_CYCLES);

endmodule
