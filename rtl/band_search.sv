// Band search
`timescale 1ps/1ps

module band_search #(
  parameter int SETTLE_CYCLES = 32,
  parameter int COUNT_CYCLES  = 256
) (
  input  wire         clk_ref,
  input  wire         rst_n,
  input  wire         start,
  input  wire  [12:0] target,
  input  wire  [12:0] count,
  output logic [4:0]  band,
  output logic [1:0]  preset_sel,
  output logic        busy,
  output logic        done,
  output logic [4:0]  found,
  output logic [12:0] count_low,
  output logic [12:0] count_high,
  output logic        fail,
  output logic        reach_valid
);

  // Steps 0 to 4 try one band bit each, steps 5 and 6 count the nearest band
  // at the bottom and top of the control window.
  localparam logic [2:0] LOW_STEP = 3'd5;

  localparam logic [1:0] PRESET_LOW  = 2'b00;
  localparam logic [1:0] PRESET_MID  = 2'b01;
  localparam logic [1:0] PRESET_HIGH = 2'b10;

  logic [2:0]  step;
  logic        counting;
  logic [7:0]  cycle;
  logic [12:0] start_count;
  logic [4:0]  kept;
  logic [4:0]  trial;
  logic [12:0] best_distance;
  logic        best_valid;
  logic [12:0] measured;
  logic [12:0] distance;
  logic        window_end;

  // Try the next bit on top of the bits kept so far
  assign trial = kept | (5'b10000 >> step);

  assign measured   = count - start_count;
  assign distance   = (measured > target) ? measured - target : target - measured;
  assign window_end = busy && counting && cycle == 8'(COUNT_CYCLES - 1);

  assign band = !busy ? found : (step < LOW_STEP) ? trial : found;

  always_comb begin
    if (!busy || step < LOW_STEP)
      preset_sel = PRESET_MID;
    else if (step == LOW_STEP)
      preset_sel = PRESET_LOW;
    else
      preset_sel = PRESET_HIGH;
  end

  // Step through the search
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      done          <= 1'b0;
      step          <= '0;
      counting      <= 1'b0;
      cycle         <= '0;
      start_count   <= '0;
      kept          <= '0;
      best_distance <= '0;
      best_valid    <= 1'b0;
      found         <= 5'd16;
      count_low     <= '0;
      count_high    <= '0;
      fail          <= 1'b0;
      reach_valid   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy        <= 1'b1;
        step        <= '0;
        counting    <= 1'b0;
        cycle       <= '0;
        kept        <= '0;
        best_valid  <= 1'b0;
        fail        <= 1'b0;
        reach_valid <= 1'b0;
      end else if (busy) begin
        cycle <= cycle + 1'b1;

        // Let the ring settle, then open the window
        if (!counting && cycle == 8'(SETTLE_CYCLES - 1)) begin
          counting    <= 1'b1;
          cycle       <= '0;
          start_count <= count;
        end

        // Close the window and judge the count
        if (window_end) begin
          counting <= 1'b0;
          cycle    <= '0;
          step     <= step + 1'b1;
          if (step < LOW_STEP) begin
            if (measured < target)
              kept <= trial;
            if (!best_valid || distance < best_distance) begin
              best_valid    <= 1'b1;
              best_distance <= distance;
              found         <= trial;
            end
          end else if (step == LOW_STEP) begin
            count_low <= measured;
          end else begin
            count_high  <= measured;
            fail        <= target < count_low || target > measured;
            reach_valid <= 1'b1;
            busy        <= 1'b0;
            done        <= 1'b1;
          end
        end
      end
    end
  end

endmodule
