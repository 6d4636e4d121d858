// FLD hold
`timescale 1ps/1ps

module fld_hold #(
  parameter int WIDTH = 7
) (
  input  wire             clk_ref,
  input  wire             rst_n,
  input  wire             fld,
  input  wire             dapd_en,
  input  wire [WIDTH-1:0] hold,
  output logic            wide,
  output logic            wideb
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] hold_rest;
  logic             wide_next;

  // Keep wide mode while fld is high or the hold is running
  // The cycle with fld high is the first held cycle, and a hold of 0 acts as 1.
  assign hold_rest = (hold == '0) ? '0 : hold - 1'b1;
  assign wide_next = dapd_en && (fld || count != '0);

  // Sample fld after the pump pulses have ended
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      wide  <= 1'b0;
      wideb <= 1'b1;
    end else begin
      if (!dapd_en)
        count <= '0;
      else if (fld)
        count <= hold_rest;
      else if (count != '0)
        count <= count - 1'b1;
      wide  <= wide_next;
      wideb <= !wide_next;
    end
  end

endmodule
