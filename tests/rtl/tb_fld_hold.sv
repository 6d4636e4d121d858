// FLD hold testbench
`timescale 1ps/1ps

module tb_fld_hold;

  localparam int REF_PERIOD = 4000;
  localparam int FLD_HOLD   = 64;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic fld = 1'b0;
  logic dapd_en = 1'b1;
  logic [6:0] hold = 7'(FLD_HOLD);
  wire  wide;
  wire  wideb;

  int  failures = 0;
  int  reported = 0;
  time last_fall = 0;
  time wide_change = 0;
  time wideb_change = 0;

  fld_hold dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .fld     (fld),
    .dapd_en (dapd_en),
    .hold    (hold),
    .wide    (wide),
    .wideb   (wideb)
  );

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  // Record a failure and print the first few
  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL %s at %0t ps", what, $time);
      reported++;
    end
  endtask

  // Check that wide moves only on falling edges and together with wideb
  always @(negedge clk_ref) last_fall = $time;
  always @(wide) wide_change = $time;
  always @(wideb) wideb_change = $time;

  always @(wide or wideb)
    if (rst_n === 1'b1) begin
      if ($time != last_fall)
        fail("wide or wideb changed away from a falling reference edge");
      #1;
      if (wide_change != wideb_change)
        fail("wide and wideb changed at different times");
      if (wideb !== !wide || (^{wide, wideb}) === 1'bx)
        fail($sformatf("wide=%b wideb=%b are not complementary", wide, wideb));
    end

  // Raise fld in the given cycles, valid from 1.5 ns after the rising edge
  task automatic drive_cycles(input int cycles, input int high_first,
                              input int high_count, input int retrigger);
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk_ref);
      #(REF_PERIOD / 4) fld = 1'b0;
      #(REF_PERIOD / 8);
      fld = (k >= high_first && k < high_first + high_count) || k == retrigger;
    end
  endtask

  // Count the falling edges after which wide is high
  task automatic measure_hold(input int cycles, input int high_first,
                              input int high_count, input int retrigger,
                              input int expected, input string name);
    int high_edges;
    int errors_before;

    errors_before = failures;
    high_edges = 0;
    fork
      drive_cycles(cycles, high_first, high_count, retrigger);
      repeat (cycles) begin
        @(negedge clk_ref);
        #1;
        if (wide === 1'b1)
          high_edges++;
      end
    join
    if (high_edges != expected)
      fail($sformatf("%s: wide high after %0d falling edges, expected %0d",
                     name, high_edges, expected));
    if (wide !== 1'b0)
      fail($sformatf("%s: wide still high at the end", name));
    if (failures == errors_before)
      $display("PASS %s: wide high for %0d reference cycles", name, high_edges);
  endtask

  initial begin
    $display("tb_fld_hold: starting");

    // Hold reset and check the outputs
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    if (wide !== 1'b0 || wideb !== 1'b1)
      fail($sformatf("reset gives wide=%b wideb=%b", wide, wideb));
    else
      $display("PASS reset gives wide=0 wideb=1");
    @(posedge clk_ref);
    #100 rst_n = 1'b1;

    // Hold after one cycle, a retrigger and a burst
    measure_hold(100, 5, 1, -1, FLD_HOLD, "single fld cycle");
    measure_hold(150, 5, 0, -1, 0, "no fld");
    measure_hold(150, 5, 1, 35, 30 + FLD_HOLD, "retrigger after 30 cycles");
    measure_hold(150, 5, 1, 68, 63 + FLD_HOLD, "retrigger in the last held cycle");
    measure_hold(150, 5, 1, 70, 2 * FLD_HOLD, "new fld one cycle after the hold");
    measure_hold(150, 5, 10, -1, 10 + FLD_HOLD - 1, "ten fld cycles");

    // Hold for other lengths set at run time
    hold = 7'd16;
    measure_hold(100, 5, 1, -1, 16, "single fld cycle, hold 16");
    measure_hold(100, 5, 1, 15, 10 + 16, "retrigger after 10 cycles, hold 16");
    hold = 7'd72;
    measure_hold(150, 5, 1, -1, 72, "single fld cycle, hold 72");
    hold = 7'd1;
    measure_hold(50, 5, 3, -1, 3, "three fld cycles, hold 1");
    hold = 7'(FLD_HOLD);

    // Keep wide low while the DAPD is disabled
    dapd_en = 1'b0;
    measure_hold(150, 5, 20, -1, 0, "dapd_en low");
    dapd_en = 1'b1;

    // Drop dapd_en in the middle of a hold
    fork
      measure_hold(150, 5, 1, -1, 19, "dapd_en low from cycle 24 to 28");
      begin
        repeat (25) @(posedge clk_ref);
        dapd_en = 1'b0;
        repeat (5) @(posedge clk_ref);
        dapd_en = 1'b1;
      end
    join

    // Reset in the middle of a hold
    fork
      drive_cycles(10, 2, 1, -1);
      begin
        repeat (6) @(posedge clk_ref);
        rst_n = 1'b0;
        #1;
        if (wide !== 1'b0 || wideb !== 1'b1)
          fail("asynchronous reset did not clear wide");
        else
          $display("PASS asynchronous reset clears wide during a hold");
      end
    join

    $display("tb_fld_hold: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_fld_hold failed");
    $finish;
  end

endmodule
