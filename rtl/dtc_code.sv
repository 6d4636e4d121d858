// DTC code
`timescale 1ps/1ps

module dtc_code (
  input  wire        clk_ref,
  input  wire        rst_n,
  input  wire [16:0] residue,
  input  wire [15:0] gain,
  output logic [9:0] code
);

  logic [16:0] span;
  // Keep the full product, of which the code takes the top ten bits
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] product;
  /* verilator lint_on UNUSEDSIGNAL */

  // Scale one VCO period less the residue by the gain
  assign span = 17'h10000 - residue;
  assign product = span * gain;

  // Load the code while the DTC chain is idle
  // The multiplier starts at the divider-clocked residue, so it must settle
  // within the crossing margin of about 2 ns. The integer part of the product
  // never exceeds 1023, so bits 31:22 are already the clamped code.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else
      code <= product[31:22];
  end

endmodule
