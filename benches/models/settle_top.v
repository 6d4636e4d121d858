// Logic for the settling run, with the divider's ratio register
`timescale 1ps/1fs

module settle_top (
  input  wire [3:0]  in,
  output wire [22:0] out
);

  wire clk_ref = in[0];
  wire fld     = in[1];
  wire run     = in[2];
  wire div     = in[3];

  wire [16:0] logic_out;
  wire        wide = logic_out[15];
  reg  [4:0]  ratio;
  reg  [7:0]  narrow_cycles;
  reg  [7:0]  settle_cycles;
  reg         quiet;

  initial begin
    int value;
    ratio = 5'd19;
    narrow_cycles = 8'd0;
    settle_cycles = 8'd22;
    quiet = 1'b0;
    if ($value$plusargs("n_int=%d", value))
      ratio = value[4:0];
    if ($value$plusargs("settle_cycles=%d", value))
      settle_cycles = value[7:0];
  end

  // Hold the ratio that the divider takes at each edge, for the oscillator model
  always @(posedge div)
    ratio <= logic_out[4:0];

  // Count reference edges with wide low, so the run can stop once it has been narrow long enough
  always @(posedge clk_ref)
    if (!run || wide)
      narrow_cycles <= 8'd0;
    else if (narrow_cycles != 8'd255)
      narrow_cycles <= narrow_cycles + 8'd1;

  always @(narrow_cycles)
    quiet = narrow_cycles >= settle_cycles;

  loop_logic logic_core (
    .in  ({run, fld, div, clk_ref}),
    .out (logic_out)
  );

  assign out = {quiet, ratio, logic_out};

endmodule
