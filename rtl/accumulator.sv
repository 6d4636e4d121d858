// Fractional accumulator
`timescale 1ps/1ps

module accumulator (
  input  wire        div,
  input  wire        rst_n,
  input  wire [4:0]  n_int,
  input  wire [15:0] fraction,
  input  wire [15:0] residue_start,
  output wire [4:0]  p,
  output wire [15:0] residue
);

  logic        started;
  logic [15:0] residue_q;
  logic [15:0] residue_now;
  logic [16:0] sum;

  // Take the starting residue until the first divider edge after reset
  // The registers reset to constants, so the starting residue enters through
  // this multiplexer rather than as a reset value.
  assign residue_now = started ? residue_q : residue_start;
  assign sum = {1'b0, residue_now} + {1'b0, fraction};

  // Add the fraction on every divider edge
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      started   <= 1'b0;
      residue_q <= '0;
    end else begin
      started   <= 1'b1;
      residue_q <= sum[15:0];
    end
  end

  // Present the modulus one cycle ahead
  // The divider takes the ratio held at an edge for the cycle after that edge,
  // so p is the carry that the next edge will take.
  assign p = n_int + {4'd0, sum[16]};
  assign residue = residue_now;

endmodule
