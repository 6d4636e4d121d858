// Fractional accumulator
`timescale 1ps/1ps

module accumulator #(
  parameter int DITHER_SPACING = 16  // a power of two
) (
  input  wire        div,
  input  wire        rst_n,
  input  wire [4:0]  n_int,
  input  wire [15:0] fraction,
  input  wire [15:0] residue_start,
  input  wire        clear,
  input  wire        dither,
  output wire [4:0]  p,
  output wire [16:0] residue
);

  localparam int SPACING_BITS = $clog2(DITHER_SPACING);

  logic                    started;
  logic [15:0]             residue_q;
  logic [15:0]             residue_now;
  logic [16:0]             sum;
  logic                    ahead;
  logic                    insert;
  logic [SPACING_BITS-1:0] spacing;

  // Take the starting residue until the first divider edge after reset
  // The registers reset to constants, so the starting residue enters through
  // this multiplexer rather than as a reset value.
  assign residue_now = started ? residue_q : residue_start;
  assign sum = {1'b0, residue_now} + {1'b0, fraction};

  // Shorten one cycle by a VCO period on an integer channel, and lengthen the next
  // The edge between them comes one period early, which the residue carries as a
  // seventeenth bit, so the DTC code drops from G to 0 for it and the LMS sees G.
  // A pair starts only from a zero residue, where that code stays inside 0 to G.
  assign insert = dither && !ahead && spacing == '1 && fraction == '0 && residue_now == '0 &&
                  n_int > 5'd8 && n_int < 5'd31;

  // Add the fraction on every divider edge
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      started   <= 1'b0;
      residue_q <= '0;
      ahead     <= 1'b0;
      spacing   <= '0;
    end else begin
      started   <= 1'b1;
      residue_q <= clear ? 16'd0 : sum[15:0];
      ahead     <= insert;
      spacing   <= dither ? spacing + 1'b1 : '0;
    end
  end

  // Present the modulus one cycle ahead
  // The divider takes the ratio held at an edge for the cycle after that edge,
  // so p is the carry that the next edge will take.
  assign p = n_int + {4'd0, sum[16]} + {4'd0, ahead} - {4'd0, insert};
  assign residue = {ahead, residue_now};

endmodule
