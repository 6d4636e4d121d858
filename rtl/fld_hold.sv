// FLD hold
`timescale 1ps/1ps

module fld_hold #(
  parameter int FLD_HOLD = 64
) (
  input  wire  clk_ref,
  input  wire  rst_n,
  input  wire  fld,
  input  wire  dapd_en,
  output logic wide,
  output logic wideb
);

  localparam int WIDTH = $clog2(FLD_HOLD);

  logic [WIDTH-1:0] count;
  logic             wide_next;

  // Keep wide mode while fld is high or the hold is running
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
        count <= WIDTH'(FLD_HOLD - 1);
      else if (count != '0)
        count <= count - 1'b1;
      wide  <= wide_next;
      wideb <= !wide_next;
    end
  end

endmodule
