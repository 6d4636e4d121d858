// Logic for the settling run, with the divider's ratio register
`timescale 1ps/1fs

module settle_top (
  input  wire [3:0]  in,
  output wire [21:0] out
);

  wire clk_ref = in[0];
  wire fld     = in[1];
  wire run     = in[2];
  wire div     = in[3];

  wire [16:0] logic_out;
  reg  [4:0]  ratio;

  initial begin
    int value;
    ratio = 5'd19;
    if ($value$plusargs("n_int=%d", value))
      ratio = value[4:0];
  end

  // Hold the ratio that the divider takes at each edge, for the oscillator model
  always @(posedge div)
    ratio <= logic_out[4:0];

  loop_logic logic_core (
    .in  ({run, fld, div, clk_ref}),
    .out (logic_out)
  );

  assign out = {ratio, logic_out};

endmodule
