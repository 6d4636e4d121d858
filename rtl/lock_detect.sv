// Lock detector
`timescale 1ps/1ps

module lock_detect #(
  parameter int LOCK_CYCLES  = 64,
  parameter int LOSS_CYCLES  = 8,
  parameter int BLANK_CYCLES = 250
) (
  input  wire  clk_ref,
  input  wire  rst_n,
  input  wire  div,
  input  wire  div_rst_n,
  input  wire  fld,
  input  wire  enable,
  input  wire  channel_write,
  output logic stalled,
  output logic fld_high,
  output logic locked,
  output logic lost,
  output logic blanking
);

  localparam int WINDOW = 64;

  logic              div_toggle;
  logic [2:0]        div_sync;
  logic [WINDOW-1:0] history;
  logic [6:0]        high_count;
  logic [6:0]        high_next;
  logic [6:0]        low_run;
  logic [6:0]        low_next;
  logic [7:0]        blank_count;

  // Toggle on every divider edge
  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n)
      div_toggle <= 1'b0;
    else
      div_toggle <= !div_toggle;
  end

  // Bring the toggle to the falling reference edge
  // In lock the divider edge comes near the rising reference edge, about 2 ns
  // before the first flop samples it.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      div_sync <= '0;
    else
      div_sync <= {div_sync[1:0], div_toggle};
  end

  // Count a cycle with no divider edge as a cycle with fld high
  assign stalled = div_sync[2] == div_sync[1];

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      fld_high <= 1'b0;
    else
      fld_high <= fld || stalled;
  end

  // Track the last 64 cycles and the run of cycles with fld low
  assign high_next = high_count + {6'd0, fld_high} - {6'd0, history[WINDOW-1]};
  assign low_next  = fld_high ? 7'd0 : (low_run == 7'(LOCK_CYCLES)) ? low_run : low_run + 1'b1;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      history    <= '0;
      high_count <= '0;
      low_run    <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else if (!enable) begin
      history    <= '0;
      high_count <= '0;
      low_run    <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else begin
      history    <= {history[WINDOW-2:0], fld_high};
      high_count <= high_next;
      low_run    <= low_next;
      lost       <= 1'b0;
      if (!locked && low_next == 7'(LOCK_CYCLES)) begin
        locked <= 1'b1;
      end else if (locked && !blanking && high_next >= 7'(LOSS_CYCLES)) begin
        locked  <= 1'b0;
        lost    <= 1'b1;
        low_run <= '0;
      end
    end
  end

  // Skip the loss judgement after a channel write
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      blank_count <= '0;
    else if (channel_write)
      blank_count <= 8'(BLANK_CYCLES);
    else if (blank_count != '0)
      blank_count <= blank_count - 1'b1;
  end

  assign blanking = blank_count != '0;

endmodule
