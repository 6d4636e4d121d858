// Co-simulation top testbench
`timescale 1ps/1fs

module tb_loop_logic;

  localparam real REF_PERIOD = 4000.0;
  localparam int  LENGTH     = 400;
  localparam int  FLD_CYCLE  = 20;

  logic       clk_ref = 1'b0;
  logic       div = 1'b0;
  logic       fld = 1'b0;
  logic       run;
  wire [16:0] out;

  wire [4:0] p     = out[4:0];
  wire [9:0] code  = out[14:5];
  wire       wide  = out[15];
  wire       wideb = out[16];

  int n_int = 19;
  int fraction = 13107;
  int gain = 19232;
  int dapd_en = 1;
  int fld_hold = dut.FLD_HOLD;
  int residue_start = 13107;

  int failures = 0;
  int reported = 0;
  int reset_unknowns = 0;

  loop_logic dut (
    .in  ({run, fld, div, clk_ref}),
    .out (out)
  );

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  // Record a failure and print the first few
  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL %s at %0t ps", what, $realtime);
      reported++;
    end
  endtask

  // Compute the expected code in real arithmetic
  function automatic int expected_code(input longint r);
    real delay;
    delay = (1.0 - r / 65536.0) * (gain / 64.0);
    return (delay >= 1023.0) ? 1023 : int'($floor(delay));
  endfunction

  // Count unknown output bits
  function automatic int unknown_bits(input logic [16:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 17; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  initial begin
    real    vco_period;
    real    next_edge;
    longint model_residue;
    int     modulus;
    int     expected_p;
    int     wide_cycles;
    int     p_sum;

    // Read the same configuration as the design
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("fraction=%d", fraction));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("dapd_en=%d", dapd_en));
    void'($value$plusargs("residue=%d", residue_start));
    void'($value$plusargs("fld_hold=%d", fld_hold));
    $display("tb_loop_logic: starting with n_int=%0d fraction=%0d gain=%0d dapd_en=%0d residue=%0d",
             n_int, fraction, gain, dapd_en, residue_start);

    // Check that the configuration reached the design
    #1;
    if (dut.n_int != n_int || dut.fraction != fraction || dut.gain != gain ||
        dut.dapd_en != dapd_en || dut.residue_start != residue_start || dut.hold != fld_hold)
      fail("configuration from plusargs did not reach the design");
    else
      $display("PASS configuration taken from plusargs");

    // Hold run low and check the outputs in reset
    run = 1'b0;
    #(3 * REF_PERIOD);
    reset_unknowns += unknown_bits(out);
    expected_p = n_int + int'((longint'(residue_start) + fraction) >> 16);
    if (p !== expected_p[4:0] || code !== 10'd0 || wide !== 1'b0 || wideb !== 1'b1)
      fail($sformatf("reset gives p=%0d code=%0d wide=%b wideb=%b", p, code, wide, wideb));
    else
      $display("PASS reset gives the first ratio, code=0, wide=0, wideb=1");
    run = 1'b1;

    // Run the divider from an ideal VCO and check each reference cycle
    vco_period = REF_PERIOD / (n_int + fraction / 65536.0);
    next_edge = ($floor($realtime / REF_PERIOD) + 2.5) * REF_PERIOD + 300.0;
    model_residue = residue_start;
    wide_cycles = 0;
    p_sum = 0;
    for (int k = 0; k < LENGTH; k++) begin
      if (next_edge <= $realtime)
        $fatal(1, "divider edge %0d scheduled in the past", k + 1);
      // The ratio held at the edge sets the cycle after it, as in the MMD
      #(next_edge - $realtime);
      modulus = p;
      div = 1'b1;
      expected_p = n_int + int'((model_residue + fraction) >> 16);
      model_residue = (model_residue + fraction) & 16'hffff;
      if (modulus != expected_p)
        fail($sformatf("p=%0d at divider edge %0d, expected %0d", modulus, k + 1, expected_p));
      #(2 * vco_period) div = 1'b0;
      if (p !== 5'(n_int + int'((model_residue + fraction) >> 16)))
        fail($sformatf("p=%0d after divider edge %0d is not the next ratio", p, k + 1));
      p_sum += modulus;
      next_edge = next_edge + modulus * vco_period;

      // Raise fld once, 1.5 ns after the reference edge
      if (k == FLD_CYCLE)
        fork
          begin
            #(1200.0 - 2 * vco_period) fld = 1'b1;
            @(posedge clk_ref) fld = 1'b0;
          end
        join_none

      // Check the code and the mode after the falling edge
      @(negedge clk_ref);
      #1;
      if (code !== 10'(expected_code(model_residue)))
        fail($sformatf("code=%0d for r=%0d, expected %0d", code, model_residue,
                       expected_code(model_residue)));
      if (wideb !== !wide)
        fail($sformatf("wide=%b wideb=%b", wide, wideb));
      if (wide === 1'b1)
        wide_cycles++;
      reset_unknowns += unknown_bits(out);
    end

    if (p_sum * 65536 != LENGTH * (n_int * 65536 + fraction) + residue_start - model_residue)
      fail($sformatf("mean modulus %0d/%0d does not match N", p_sum, LENGTH));
    if (wide_cycles != (dapd_en ? fld_hold : 0))
      fail($sformatf("wide high for %0d cycles, expected %0d", wide_cycles, dapd_en ? fld_hold : 0));
    if (failures == 0)
      $display("PASS %0d cycles: p, code and wide (%0d cycles) match the model", LENGTH, wide_cycles);

    $display("tb_loop_logic: reset_unknowns=%0d", reset_unknowns);
    $display("tb_loop_logic: failures=%0d", failures);
    if (failures != 0 || reset_unknowns != 0)
      $fatal(1, "tb_loop_logic failed");
    $finish;
  end

endmodule
