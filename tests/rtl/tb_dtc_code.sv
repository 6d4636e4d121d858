// DTC code testbench
`timescale 1ps/1fs

module tb_dtc_code;

  localparam real REF_PERIOD = 4000.0;
  localparam int  LENGTH     = 1000;

  // Sweep bench signals
  logic        sweep_clk = 1'b1;
  logic        sweep_rst_n;
  logic [16:0] sweep_residue = '0;
  logic [15:0] sweep_gain = '0;
  wire  [9:0]  sweep_code;

  // Loop bench signals
  logic        clk_ref = 1'b0;
  logic        div = 1'b0;
  logic        rst_n;
  logic [4:0]  n_int = 5'd19;
  logic [15:0] fraction = 16'd13107;
  logic [15:0] residue_start = 16'd13107;
  logic [15:0] gain = 16'd19232;
  wire  [4:0]  p;
  wire  [16:0] residue;
  wire  [9:0]  code;

  int  failures = 0;
  logic [15:0] sweep_gains [4] = '{16'd19232, 16'd65535, 16'd32768, 16'd64};
  int  reported = 0;
  real last_fall = -1.0;
  real last_sweep_fall = -1.0;

  dtc_code sweep (
    .clk_ref (sweep_clk),
    .rst_n   (sweep_rst_n),
    .residue (sweep_residue),
    .gain    (sweep_gain),
    .code    (sweep_code)
  );

  accumulator accumulator (
    .div           (div),
    .rst_n         (rst_n),
    .n_int         (n_int),
    .fraction      (fraction),
    .residue_start (residue_start),
    .clear         (1'b0),
    .dither        (1'b0),
    .p             (p),
    .residue       (residue)
  );

  dtc_code dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .residue (residue),
    .gain    (gain),
    .code    (code)
  );

  // Record a failure and print the first few
  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL %s at %0t ps", what, $realtime);
      reported++;
    end
  endtask

  // Compute the expected code in real arithmetic
  function automatic int expected_code(input int r, input int g);
    real delay;
    delay = (1.0 - r / 65536.0) * (g / 64.0);
    return (delay >= 1023.0) ? 1023 : int'($floor(delay));
  endfunction

  // Flag any code change away from a falling reference edge
  always @(negedge clk_ref) last_fall = $realtime;
  always @(negedge sweep_clk) last_sweep_fall = $realtime;

  always @(code)
    if (rst_n === 1'b1 && $realtime != last_fall)
      fail($sformatf("code changed to %0d away from a falling reference edge", code));

  always @(sweep_code)
    if (sweep_rst_n === 1'b1 && $realtime != last_sweep_fall)
      fail($sformatf("sweep code changed to %0d away from a falling clock edge", sweep_code));

  // Apply every residue at one gain, changing it while the clock is high and low
  task automatic sweep_gain_value(input int g);
    int errors_before;
    int previous;

    errors_before = failures;
    sweep_gain = g[15:0];
    for (int r = 0; r < 65536; r++) begin
      sweep_residue = 17'(r);
      #100 sweep_clk = 1'b0;
      #1;
      if (sweep_code !== 10'(expected_code(r, g)))
        fail($sformatf("G=%0d/64 r=%0d gives code %0d, expected %0d",
                       g, r, sweep_code, expected_code(r, g)));
      previous = sweep_code;
      sweep_residue = 17'((r + 12345) % 65536);
      #100 sweep_clk = 1'b1;
      #100;
      if (sweep_code !== previous[9:0])
        fail($sformatf("G=%0d/64 code moved without a falling edge", g));
    end
    if (failures == errors_before)
      $display("PASS G=%0.6f: all 65536 residues give min(1023, floor((1 - r) G))", g / 64.0);
  endtask

  // Schedule divider edges from the modulus of an ideal VCO at N=19.2
  task automatic run_loop();
    real    vco_period;
    real    next_edge;
    int     errors_before;
    longint model_residue;
    int     checked;

    errors_before = failures;
    vco_period = REF_PERIOD / (19.0 + 13107.0 / 65536.0);
    model_residue = residue_start;
    checked = 0;

    // Hold reset over a few reference cycles
    rst_n = 1'b0;
    #(3 * REF_PERIOD);
    if (code !== 10'd0)
      fail("code is not zero in reset");
    rst_n = 1'b1;

    // Place the first divider edge 300 ps after a rising reference edge
    next_edge = ($floor($realtime / REF_PERIOD) + 2.5) * REF_PERIOD + 300.0;
    fork
      begin
        for (int k = 0; k < LENGTH; k++) begin
          #(next_edge - $realtime) div = 1'b1;
          model_residue = (model_residue + fraction) & 16'hffff;
          #(2 * vco_period) div = 1'b0;
          next_edge = next_edge + p * vco_period;
        end
      end
      begin
        repeat (LENGTH - 2) begin
          @(negedge clk_ref);
          #1;
          if (code !== 10'(expected_code(int'(model_residue), gain)))
            fail($sformatf("loop code %0d for r=%0d, expected %0d",
                           code, model_residue, expected_code(int'(model_residue), gain)));
          if ((^code) === 1'bx)
            fail("loop code unknown");
          checked++;
        end
      end
    join

    if (failures == errors_before)
      $display("PASS N=19.2 G=300.5: %0d codes loaded on falling reference edges match the model",
               checked);
  endtask

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  initial begin
    int errors_before;

    $display("tb_dtc_code: starting");

    // Check the sweep instance in reset
    sweep_rst_n = 1'b0;
    #10;
    if (sweep_code !== 10'd0)
      fail("sweep code is not zero in reset");
    sweep_rst_n = 1'b1;

    sweep_gain_value(19232);
    sweep_gain_value(65535);
    sweep_gain_value(32768);
    sweep_gain_value(39248);
    sweep_gain_value(64);
    sweep_gain_value(0);

    // Check a full period for r = 0
    sweep_residue = '0;
    sweep_gain = 16'd19232;
    #100 sweep_clk = 1'b0;
    #1;
    if (sweep_code !== 10'd300)
      fail($sformatf("r=0 with G=300.5 gives %0d, expected 300", sweep_code));
    else
      $display("PASS r=0 gives the full period, floor(G)=300 for G=300.5");
    #100 sweep_clk = 1'b1;

    // Check a residue of one whole period, the edge inside a dither pair
    errors_before = failures;
    foreach (sweep_gains[i]) begin
      sweep_residue = 17'h10000;
      sweep_gain = sweep_gains[i];
      #100 sweep_clk = 1'b0;
      #1;
      if (sweep_code !== 10'd0)
        fail($sformatf("r=1 with G=%0d/64 gives %0d, expected 0", sweep_gains[i], sweep_code));
      #100 sweep_clk = 1'b1;
    end
    if (failures == errors_before)
      $display("PASS r=1 gives code 0 at every gain");

    run_loop();

    $display("tb_dtc_code: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_dtc_code failed");
    $finish;
  end

endmodule
