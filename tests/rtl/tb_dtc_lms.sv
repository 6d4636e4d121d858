// DTC gain calibration testbench
`timescale 1ps/1ps

module tb_dtc_lms;

  localparam int REF_PERIOD = 4000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        residue_msb = 1'b0;
  logic        dither_cycle = 1'b0;
  logic        early = 1'b0;
  logic        adapt = 1'b0;
  logic [4:0]  n_int = 5'd19;
  logic [15:0] fraction = 16'd13107;
  logic        channel_write = 1'b0;
  logic [15:0] gain_preset = 16'd19232;
  logic        gain_load = 1'b0;
  logic        clear = 1'b0;
  wire  [15:0] gain;
  wire         cal_fail;

  int failures = 0;

  dtc_lms dut (
    .clk_ref       (clk_ref),
    .rst_n         (rst_n),
    .residue_msb   (residue_msb),
    .dither_cycle  (dither_cycle),
    .early         (early),
    .adapt         (adapt),
    .n_int         (n_int),
    .fraction      (fraction),
    .channel_write (channel_write),
    .gain_preset   (gain_preset),
    .gain_load     (gain_load),
    .clear         (clear),
    .gain          (gain),
    .cal_fail      (cal_fail)
  );

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  task automatic fail(input string what);
    if (failures < 20)
      $display("FAIL %s at %0t ps", what, $time);
    failures++;
  endtask

  // Drive the inputs sampled on the next falling edge
  task automatic drive(input logic msb, input logic decision);
    @(posedge clk_ref);
    #1000;
    residue_msb = msb;
    early = decision;
  endtask

  // Load G from the preset for the channel in use
  task automatic load_gain(input logic [15:0] value);
    @(negedge clk_ref);
    gain_preset = value;
    gain_load = 1'b1;
    @(negedge clk_ref);
    gain_load = 1'b0;
  endtask

  // Hold one decision pattern for some cycles and return the change of G
  task automatic run_pattern(input logic msb, input logic decision, input int cycles,
                             output int change);
    int start_gain;
    drive(msb, decision);
    drive(msb, decision);
    @(negedge clk_ref);
    #1;
    start_gain = gain;
    repeat (cycles) @(negedge clk_ref);
    #1;
    change = int'(gain) - start_gain;
  endtask

  // Change the channel and wait for the rescale, adapting meanwhile if asked
  task automatic hop(input int new_n_int, input int new_fraction, input logic adapting,
                     output int cycles);
    @(negedge clk_ref);
    n_int = 5'(new_n_int);
    fraction = 16'(new_fraction);
    channel_write = 1'b1;
    adapt = adapting;
    @(negedge clk_ref);
    channel_write = 1'b0;
    cycles = 1;
    while (dut.busy && cycles < 300) begin
      @(negedge clk_ref);
      cycles++;
    end
    adapt = 1'b0;
  endtask

  // Close a behavioural loop around the calibration and check the final G
  // The divider edge is late by (1 - r) (G_true - G) / 64 DTC steps plus the loop's
  // own phase, which an integrator moves by a fixed amount per decision toward
  // half early, as the narrow loop does. The offset shifts the flop's threshold.
  task automatic converge(input int loop_n_int, input int loop_fraction, input int true_gain,
                          input int start_gain, input int offset_percent);
    int   residue;
    int   code_residue;
    int   code_gain;
    real  phase;
    real  lateness;
    real  error_percent;

    n_int = 5'(loop_n_int);
    fraction = 16'(loop_fraction);
    load_gain(16'(start_gain));
    residue = 0;
    code_residue = 0;
    code_gain = start_gain;
    phase = 0.0;
    adapt = 1'b1;
    for (int k = 0; k < 12000; k++) begin
      @(posedge clk_ref);
      #1000;
      lateness = (1.0 - code_residue / 65536.0) * (true_gain - code_gain) / 64.0 + phase
                 - offset_percent / 100.0;
      early = lateness < 0.0;
      phase += early ? 0.05 : -0.05;
      residue_msb = residue[15];
      @(negedge clk_ref);
      #1;
      code_residue = residue;
      code_gain = gain;
      residue = (residue + loop_fraction) % 65536;
    end
    adapt = 1'b0;
    error_percent = 100.0 * (int'(gain) - true_gain) / true_gain;
    if (error_percent > 1.0 || error_percent < -1.0)
      fail($sformatf("N=%0d+%0d/65536: G=%0d from %0d, true %0d (%.2f %%)", loop_n_int,
                     loop_fraction, gain, start_gain, true_gain, error_percent));
    else
      $display("tb_dtc_lms: N=%0d+%0d/65536 converged to G=%0d from %0d, true %0d (%.2f %%)",
               loop_n_int, loop_fraction, gain, start_gain, true_gain, error_percent);
  endtask

  // Close the behavioural loop on an integer channel with a dither pair every 16 cycles
  // The pair's edge has a residue of one period, so its code is 0 and its lateness shows G's
  // error against the normal edges. A G step of many codes moves the normal edges too, so the
  // loop's phase follows a quarter of each error, as a loop a few cycles fast does.
  task automatic converge_integer(input int true_gain, input int start_gain, input int cycles,
                                  input real tolerance_percent);
    longint residue;
    longint code_residue;
    int     code_gain;
    real    phase;
    real    lateness;
    real    error_percent;

    n_int = 5'd10;
    fraction = 16'd0;
    load_gain(16'(start_gain));
    residue = 0;
    code_residue = 0;
    code_gain = start_gain;
    phase = 0.0;
    adapt = 1'b1;
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk_ref);
      #1000;
      lateness = (1.0 - code_residue / 65536.0) * (true_gain - code_gain) / 64.0 + phase;
      early = lateness < 0.0;
      phase -= 0.25 * lateness;
      residue_msb = residue >= 32768;
      dither_cycle = residue == 65536;
      @(negedge clk_ref);
      #1;
      code_residue = residue;
      code_gain = gain;
      residue = (k % 16 == 15) ? 65536 : 0;
    end
    adapt = 1'b0;
    dither_cycle = 1'b0;
    error_percent = 100.0 * (int'(gain) - true_gain) / true_gain;
    if (error_percent > tolerance_percent || error_percent < -tolerance_percent)
      fail($sformatf("integer channel: G=%0d from %0d after %0d cycles, true %0d (%.2f %%)", gain, start_gain,
                     cycles, true_gain, error_percent));
    else
      $display("tb_dtc_lms: integer channel converged to G=%0d from %0d in %0d cycles, true %0d (%.2f %%)",
               gain, start_gain, cycles, true_gain, error_percent);
  endtask

  function automatic int rescaled(input int value, input int old_ratio, input int new_ratio);
    longint result;
    result = (longint'(value) * old_ratio) / new_ratio;
    return (result > 65535) ? 65535 : int'(result);
  endfunction

  initial begin
    int change;
    int cycles;
    int expected;
    int old_ratio;
    int new_ratio;
    int previous_gain;
    int errors_before;
    logic msb_history [2];
    logic early_now;
    logic raise;

    $display("tb_dtc_lms: starting");
    repeat (3) @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    if (gain !== 16'd19232 || cal_fail !== 1'b0)
      fail($sformatf("reset gives gain=%0d cal_fail=%b", gain, cal_fail));

    // Step G by the sign rule for each pattern
    errors_before = failures;
    adapt = 1'b1;
    run_pattern(1'b0, 1'b0, 50, change);
    if (change != 50)
      fail($sformatf("long delay, divider late: G moved %0d, expected +50", change));
    run_pattern(1'b1, 1'b0, 50, change);
    if (change != -50)
      fail($sformatf("short delay, divider late: G moved %0d, expected -50", change));
    run_pattern(1'b0, 1'b1, 50, change);
    if (change != -50)
      fail($sformatf("long delay, divider early: G moved %0d, expected -50", change));
    run_pattern(1'b1, 1'b1, 50, change);
    if (change != 50)
      fail($sformatf("short delay, divider early: G moved %0d, expected +50", change));
    if (failures == errors_before)
      $display("PASS sign of each residue and decision pair");

    // Pair each decision with the residue of the cycle before it
    errors_before = failures;
    msb_history = '{1'b0, 1'b0};
    drive($urandom_range(1), $urandom_range(1));
    for (int k = 0; k < 600; k++) begin
      @(negedge clk_ref);
      #1;
      previous_gain = gain;
      msb_history = '{msb_history[1], residue_msb};
      early_now = early;
      @(posedge clk_ref);
      #1;
      raise = (!early_now) == (!msb_history[0]);
      if (k > 0 && int'(gain) - previous_gain != (raise ? 1 : -1))
        fail($sformatf("step %0d: G moved %0d with early=%b after residue_msb=%b",
                       k, int'(gain) - previous_gain, early_now, msb_history[0]));
      #999;
      residue_msb = $urandom_range(1);
      early = $urandom_range(1);
    end
    if (failures == errors_before)
      $display("PASS 600 random cycles pair early with the residue that set its code");

    // Saturate at both ends and flag the rails after 256 cycles
    errors_before = failures;
    load_gain(16'hfff0);
    run_pattern(1'b0, 1'b0, 240, change);
    if (gain !== 16'hffff)
      fail($sformatf("G=%0h at the top rail, expected ffff", gain));
    if (cal_fail !== 1'b0)
      fail("cal_fail before 256 cycles on the top rail");
    repeat (20) @(negedge clk_ref);
    if (cal_fail !== 1'b1)
      fail("no cal_fail after 260 cycles on the top rail");
    @(negedge clk_ref);
    clear = 1'b1;
    @(negedge clk_ref);
    clear = 1'b0;
    if (cal_fail !== 1'b0)
      fail("clear left cal_fail set");
    load_gain(16'h0010);
    run_pattern(1'b1, 1'b0, 240, change);
    if (gain !== 16'h0000)
      fail($sformatf("G=%0h at the bottom rail, expected 0", gain));
    if (cal_fail !== 1'b0)
      fail("cal_fail before 256 cycles on the bottom rail");
    repeat (20) @(negedge clk_ref);
    if (cal_fail !== 1'b1)
      fail("no cal_fail after 260 cycles on the bottom rail");
    if (failures == errors_before)
      $display("PASS G saturates at both rails and cal_fail rises after 256 cycles there");

    // Hold G on an integer channel
    errors_before = failures;
    clear = 1'b1;
    @(negedge clk_ref);
    clear = 1'b0;
    fraction = 16'd0;
    load_gain(16'd0);
    run_pattern(1'b1, 1'b0, 400, change);
    if (change != 0 || gain !== 16'd0)
      fail($sformatf("G moved %0d on an integer channel", change));
    if (cal_fail !== 1'b0)
      fail("cal_fail on an integer channel");
    fraction = 16'd13107;
    run_pattern(1'b0, 1'b0, 20, change);
    if (change != 20)
      fail($sformatf("G moved %0d after the hop to a fractional channel, expected +20", change));
    if (failures == errors_before)
      $display("PASS G frozen for 400 cycles on an integer channel, no cal_fail");

    // Rescale G by N_old / N_new on a channel write
    errors_before = failures;
    adapt = 1'b0;
    n_int = 5'd19;
    fraction = 16'd13107;
    load_gain(16'd19232);
    old_ratio = 19 * 65536 + 13107;
    hop(9, 39322, 1'b0, cycles);
    new_ratio = 9 * 65536 + 39322;
    expected = rescaled(19232, old_ratio, new_ratio);
    if (gain !== 16'(expected))
      fail($sformatf("G=%0d after 19.2 to 9.6, expected %0d", gain, expected));
    if (cycles > 250)
      fail($sformatf("rescale took %0d cycles", cycles));
    else
      $display("PASS 19.2 to 9.6 gives G=%0d in %0d cycles", gain, cycles);
    for (int k = 0; k < 40; k++) begin
      int value;
      int next_n_int;
      int next_fraction;
      value = int'(gain);
      old_ratio = int'(n_int) * 65536 + int'(fraction);
      next_n_int = $urandom_range(31, 8);
      next_fraction = $urandom_range(65535);
      new_ratio = next_n_int * 65536 + next_fraction;
      hop(next_n_int, next_fraction, k % 2 == 0, cycles);
      expected = rescaled(value, old_ratio, new_ratio);
      if (gain !== 16'(expected))
        fail($sformatf("G=%0d after %0d to %0d from %0d, expected %0d",
                       gain, old_ratio, new_ratio, value, expected));
    end
    n_int = 5'd9;
    fraction = 16'd39322;
    load_gain(16'd60000);
    hop(19, 13107, 1'b0, cycles);
    if (gain !== 16'd30000)
      fail($sformatf("G=%0d after 9.6 to 19.2 from 60000, expected 30000", gain));
    hop(9, 39322, 1'b0, cycles);
    if (gain !== 16'd59999)
      fail($sformatf("G=%0d after 19.2 to 9.6 from 30000, expected 59999", gain));
    hop(8, 0, 1'b0, cycles);
    if (gain !== 16'hffff)
      fail($sformatf("G=%0d after 9.6 to 8 from 59999, expected saturation", gain));
    if (failures == errors_before)
      $display("PASS rescale of 43 hops matches floor(G N_old / N_new), saturating at 65535");

    // Restart the rescale when a second write comes during one
    errors_before = failures;
    n_int = 5'd19;
    fraction = 16'd13107;
    load_gain(16'd19232);
    @(negedge clk_ref);
    n_int = 5'd12;
    fraction = 16'd0;
    channel_write = 1'b1;
    @(negedge clk_ref);
    channel_write = 1'b0;
    repeat (10) @(negedge clk_ref);
    hop(15, 32768, 1'b0, cycles);
    expected = rescaled(19232, 19 * 65536 + 13107, 15 * 65536 + 32768);
    if (gain !== 16'(expected))
      fail($sformatf("G=%0d after a write during a rescale, expected %0d", gain, expected));
    if (failures == errors_before)
      $display("PASS a write during a rescale rescales from the G in use, G=%0d", gain);

    // Step only on the dither pairs' decisions on an integer channel, by the gear's step
    // The step starts at 1024 after a load and halves after every 16 pair decisions down to 1.
    errors_before = failures;
    n_int = 5'd10;
    fraction = 16'd0;
    load_gain(16'd32768);
    adapt = 1'b1;
    begin
      logic pair_history [2];
      int   gear_model;
      int   pair_steps;
      int   expected_change;
      pair_history = '{1'b0, 1'b0};
      gear_model = 10;
      pair_steps = 0;
      residue_msb = 1'b0;
      dither_cycle = 1'b0;
      for (int k = 0; k < 600; k++) begin
        @(negedge clk_ref);
        #1;
        previous_gain = gain;
        pair_history = '{pair_history[1], dither_cycle};
        early_now = early;
        @(posedge clk_ref);
        #1;
        expected_change = 0;
        if (k > 0 && pair_history[0]) begin
          expected_change = early_now ? (1 << gear_model) : -(1 << gear_model);
          pair_steps++;
          if (pair_steps % 16 == 0 && gear_model > 0)
            gear_model--;
        end
        if (int'(gain) - previous_gain != expected_change)
          fail($sformatf("integer step %0d: G moved %0d with early=%b after pair=%b, expected %0d",
                         k, int'(gain) - previous_gain, early_now, pair_history[0], expected_change));
        #999;
        dither_cycle = $urandom_range(2) == 0;
        residue_msb = dither_cycle;
        early = $urandom_range(1);
      end
      if (gear_model != 0)
        fail($sformatf("only %0d pair decisions, the gear did not reach one LSB", pair_steps));
      adapt = 1'b0;
      dither_cycle = 1'b0;
      residue_msb = 1'b0;
      load_gain(16'd32768);
      if (dut.gear !== 4'd10)
        fail($sformatf("a load left the gear at %0d, expected 10", dut.gear));
      if (failures == errors_before)
        $display("PASS 600 cycles on an integer channel step G only after pair edges, %0d pair steps from 1024 to 1",
                 pair_steps);
    end

    // Saturate a pair's step of 1024 at both rails
    errors_before = failures;
    adapt = 1'b1;
    load_gain(16'd65000);
    dither_cycle = 1'b1;
    run_pattern(1'b1, 1'b1, 3, change);
    if (gain !== 16'hffff)
      fail($sformatf("G=%0d after a raise of 1024 from 65000, expected 65535", gain));
    load_gain(16'd500);
    run_pattern(1'b1, 1'b0, 3, change);
    if (gain !== 16'd0)
      fail($sformatf("G=%0d after a fall of 1024 from 500, expected 0", gain));
    dither_cycle = 1'b0;
    adapt = 1'b0;
    if (failures == errors_before)
      $display("PASS a pair's step saturates at both rails");

    // Calibrate an integer channel from G half off, as the corners leave the preset
    errors_before = failures;
    converge_integer(25000, 36925, 3000, 2.0);
    converge_integer(46000, 19232, 3000, 2.0);
    if (failures == errors_before)
      $display("PASS G converges within 2 %% on an integer channel from 48 %% above and 58 %% below");

    // Converge on a behavioural loop from 5 % below and above the true gain
    errors_before = failures;
    converge(19, 13107, 19232, 18270, 0);
    converge(19, 13107, 19232, 20194, 0);
    converge(9, 39322, 40000, 38000, 0);
    converge(14, 20000, 27000, 28350, 20);
    if (failures == errors_before)
      $display("PASS G converges within 1 %% from 5 %% off at N = 19.2, 9.6 and 14.3");

    $display("tb_dtc_lms: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_dtc_lms failed");
    $finish;
  end

endmodule
