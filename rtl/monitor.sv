// Frequency monitor
`timescale 1ps/1ps

module monitor #(
  parameter int WINDOW_CYCLES = 1024
) (
  input  wire         clk_ref,
  input  wire         rst_n,
  input  wire         presc,
  input  wire         presc_rst_n,
  input  wire         enable,
  input  wire  [4:0]  n_int,
  // Only the top eight fraction bits reach the rounded 128 N
  /* verilator lint_off UNUSEDSIGNAL */
  input  wire  [15:0] fraction,
  /* verilator lint_on UNUSEDSIGNAL */
  input  wire         fld_high,
  output logic [12:0] presc_count,
  output logic [12:0] window_count,
  output logic [10:0] fld_count,
  output logic        fail,
  output logic        fail_event
);

  logic [12:0] presc_binary;
  logic [12:0] presc_gray;
  logic [12:0] gray_sync1;
  logic [12:0] gray_sync2;
  logic [12:0] gray_decoded;

  logic        running;
  logic [9:0]  cycle;
  logic [12:0] start_count;
  logic [10:0] fld_sum;
  logic [12:0] measured;
  logic [7:0]  fraction_counts;
  logic [12:0] expected;
  logic [12:0] error;
  logic [12:0] tolerance;
  logic        window_end;

  // Count the prescaler and register its Gray code
  always_ff @(posedge presc or negedge presc_rst_n) begin
    if (!presc_rst_n) begin
      presc_binary <= '0;
      presc_gray   <= '0;
    end else begin
      presc_binary <= presc_binary + 1'b1;
      presc_gray   <= presc_binary ^ (presc_binary >> 1);
    end
  end

  // Bring the Gray count to the reference and decode it
  always_comb
    for (int i = 0; i < 13; i++)
      gray_decoded[i] = ^(gray_sync2 >> i);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_sync1  <= '0;
      gray_sync2  <= '0;
      presc_count <= '0;
    end else begin
      gray_sync1  <= presc_gray;
      gray_sync2  <= gray_sync1;
      presc_count <= gray_decoded;
    end
  end

  // Compare with 128 N counts rounded, allowing N/4 of them
  assign measured        = presc_count - start_count;
  assign fraction_counts = {1'b0, fraction[15:9]} + {7'd0, fraction[8]};
  assign expected        = {1'b0, n_int, 7'd0} + {5'd0, fraction_counts};
  assign error           = (measured > expected) ? measured - expected : expected - measured;
  assign tolerance       = {9'd0, expected[12:9]};
  assign window_end      = running && cycle == 10'(WINDOW_CYCLES - 1);

  // Run back-to-back windows while enabled
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      cycle        <= '0;
      start_count  <= '0;
      fld_sum      <= '0;
      window_count <= '0;
      fld_count    <= '0;
      fail         <= 1'b0;
      fail_event   <= 1'b0;
    end else begin
      fail_event <= 1'b0;
      if (!enable) begin
        running <= 1'b0;
      end else if (!running || window_end) begin
        running     <= 1'b1;
        cycle       <= '0;
        start_count <= presc_count;
        fld_sum     <= '0;
        if (window_end) begin
          window_count <= measured;
          fld_count    <= fld_sum + {10'd0, fld_high};
          fail         <= error > tolerance;
          fail_event   <= error > tolerance;
        end
      end else begin
        cycle   <= cycle + 1'b1;
        fld_sum <= fld_sum + {10'd0, fld_high};
      end
    end
  end

endmodule
