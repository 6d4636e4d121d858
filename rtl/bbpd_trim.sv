// Bang-bang flop threshold trim
`timescale 1ps/1ps

module bbpd_trim #(
  parameter int TRIM_RESET = 4
) (
  input  wire        clk_ref,
  input  wire        rst_n,
  input  wire        early,
  input  wire        enable,
  input  wire        hold,
  input  wire  [3:0] trim_preset,
  input  wire        trim_write,
  output logic [3:0] trim
);

  localparam int WINDOW    = 256;
  localparam int HALF      = WINDOW / 2;
  localparam int BAND      = 16;
  localparam logic [8:0] EARLY_HIGH = 9'(HALF + BAND);
  localparam logic [8:0] EARLY_LOW  = 9'(HALF - BAND);

  logic       early_q;
  logic [7:0] cycles;
  logic [8:0] early_count;
  logic [8:0] early_total;
  logic       window_end;

  // Sample early on the falling edge
  // This is the same decision that dtc_lms reads, taken half a cycle after the reference edge
  // that the bang-bang flop retimes.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      early_q <= 1'b0;
    else
      early_q <= early;
  end

  assign early_total = early_count + {8'd0, early_q};
  assign window_end  = cycles == 8'(WINDOW - 1);

  // Count early over each window and step the code at its end
  // A write, a disabled cycle or a held cycle restarts the window, so that no window counts
  // decisions taken out of lock, with another code or on a channel where the code holds.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      trim        <= 4'(TRIM_RESET);
      cycles      <= '0;
      early_count <= '0;
    end else if (trim_write) begin
      trim        <= trim_preset;
      cycles      <= '0;
      early_count <= '0;
    end else if (!enable || hold) begin
      cycles      <= '0;
      early_count <= '0;
    end else if (window_end) begin
      cycles      <= '0;
      early_count <= '0;
      if (early_total > EARLY_HIGH && trim != 4'd0)
        trim <= trim - 1'b1;
      else if (early_total < EARLY_LOW && trim != 4'd15)
        trim <= trim + 1'b1;
    end else begin
      cycles      <= cycles + 1'b1;
      early_count <= early_total;
    end
  end

endmodule
