// Frequency monitor testbench
`timescale 1ps/1fs

module tb_monitor;

  localparam real REF_PERIOD = 4000.0;

  logic        clk_ref = 1'b0;
  logic        presc = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [4:0]  n_int = 5'd19;
  logic [15:0] fraction = 16'd13107;
  logic        fld_high = 1'b0;
  wire  [12:0] presc_count;
  wire  [12:0] window_count;
  wire  [10:0] fld_count;
  wire         fail;
  wire         fail_event;

  real presc_half_period = 1000.0;
  int  fld_every = 0;
  int  cycle = 0;
  int  fail_events = 0;
  int  failures = 0;

  monitor dut (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .presc        (presc),
    .presc_rst_n  (rst_n),
    .enable       (enable),
    .n_int        (n_int),
    .fraction     (fraction),
    .fld_high     (fld_high),
    .presc_count  (presc_count),
    .window_count (window_count),
    .fld_count    (fld_count),
    .fail         (fail),
    .fail_event   (fail_event)
  );

  always #(REF_PERIOD / 2.0) clk_ref = !clk_ref;

  // Run the prescaler output, starting away from the reference edges
  initial begin
    #1234.567;
    forever #(presc_half_period) presc = !presc;
  end

  // Drive the sampled fld on the falling edge
  always @(negedge clk_ref) begin
    cycle++;
    fld_high <= fld_every > 0 && cycle % fld_every == 0;
  end

  always @(posedge clk_ref)
    if (fail_event === 1'b1)
      fail_events++;

  task automatic fail_with(input string what);
    $display("FAIL %s", what);
    failures++;
  endtask

  // Wait for the end of the next window
  task automatic next_window();
    @(posedge clk_ref);
    while (dut.window_end !== 1'b1)
      @(posedge clk_ref);
    @(posedge clk_ref);
    #1;
  endtask

  // Set a channel and a ring frequency off it by some parts per million
  task automatic measure(input int channel_n_int, input int channel_fraction, input int error_ppm,
                         input int fld_period, input logic expect_fail, input string name);
    real ratio;
    real expected;
    int  events_before;
    int  errors_before;

    errors_before = failures;
    ratio = channel_n_int + channel_fraction / 65536.0;
    expected = 128.0 * ratio * (1.0 + error_ppm * 1.0e-6);
    @(negedge clk_ref);
    enable = 1'b0;
    n_int = 5'(channel_n_int);
    fraction = 16'(channel_fraction);
    presc_half_period = 4.0 * REF_PERIOD / ratio / (1.0 + error_ppm * 1.0e-6);
    fld_every = fld_period;
    @(negedge clk_ref);
    enable = 1'b1;
    events_before = fail_events;

    // Judge two whole windows
    next_window();
    for (int w = 0; w < 2; w++) begin
      next_window();
      if (window_count < $floor(expected) - 1 || window_count > $ceil(expected) + 1)
        fail_with($sformatf("%s: count %0d, expected %.2f", name, window_count, expected));
      if (fld_count != (fld_period == 0 ? 0 : 1024 / fld_period))
        fail_with($sformatf("%s: fld count %0d with fld every %0d cycles", name, fld_count, fld_period));
      if (fail !== expect_fail)
        fail_with($sformatf("%s: fail=%b, expected %b", name, fail, expect_fail));
    end
    if ((fail_events > events_before) != expect_fail)
      fail_with($sformatf("%s: %0d fail events", name, fail_events - events_before));
    if (failures == errors_before)
      $display("PASS %s: count %0d (%.2f), fld count %0d, fail=%b", name, window_count, expected,
               fld_count, fail);
  endtask

  initial begin
    $display("tb_monitor: starting");
    repeat (3) @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // Count the channel's own frequency
    measure(9, 39322, 0, 0, 1'b0, "2.4 GHz");
    measure(14, 26214, 0, 4, 1'b0, "3.6 GHz, fld every 4 cycles");
    measure(19, 13107, 0, 1, 1'b0, "4.8 GHz, fld in every cycle");
    measure(17, 21075, 0, 16, 1'b0, "N = 17.3216");
    measure(12, 0, 0, 0, 1'b0, "N = 12");

    // Flag a ring 0.3 % off and accept one 0.1 % off at 4.8 GHz
    measure(9, 39322, 3000, 0, 1'b1, "2.4 GHz, 0.3 % fast");
    measure(9, 39322, -3000, 0, 1'b1, "2.4 GHz, 0.3 % slow");
    measure(19, 13107, 3000, 0, 1'b1, "4.8 GHz, 0.3 % fast");
    measure(19, 13107, -3000, 0, 1'b1, "4.8 GHz, 0.3 % slow");
    measure(19, 13107, 1000, 0, 1'b0, "4.8 GHz, 0.1 % fast");
    measure(19, 13107, -1000, 0, 1'b0, "4.8 GHz, 0.1 % slow");

    // Keep the last result while disabled
    @(negedge clk_ref);
    enable = 1'b0;
    repeat (2000) @(negedge clk_ref);
    if (dut.running !== 1'b0 || fail !== 1'b0)
      fail_with("monitor ran or changed its result while disabled");
    else
      $display("PASS monitor holds while disabled");

    $display("tb_monitor: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_monitor failed");
    $finish;
  end

endmodule
