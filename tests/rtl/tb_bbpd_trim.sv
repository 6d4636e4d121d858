// Bang-bang flop trim testbench
`timescale 1ps/1ps

module tb_bbpd_trim;

  localparam int REF_PERIOD   = 4000;
  localparam int PRESC_PERIOD = 1666;
  localparam int WINDOW       = 256;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;

  // Trim block alone
  logic        early = 1'b0;
  logic        enable = 1'b0;
  logic        hold = 1'b0;
  logic [3:0]  trim_preset = 4'd0;
  logic        trim_write = 1'b0;
  wire  [3:0]  trim;

  // Logic top
  logic        div = 1'b0;
  logic        presc = 1'b0;
  logic        fld = 1'b0;
  logic        top_early = 1'b0;
  logic [7:0]  reg_addr = 8'h00;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;
  wire  [15:0] reg_rdata;
  wire  [4:0]  p;
  wire  [9:0]  code;
  wire         wide;
  wire         wideb;
  wire  [3:0]  ip;
  wire  [4:0]  band;
  wire         preset;
  wire  [1:0]  preset_sel;
  wire         fast;
  wire         locked;
  wire  [3:0]  top_trim;

  // Early share of the top, in quarters, when the pattern runs
  logic        pattern_on = 1'b0;
  int          early_quarters = 0;
  int          pattern_step = 0;

  int failures = 0;

  bbpd_trim dut (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .early       (early),
    .enable      (enable),
    .hold        (hold),
    .trim_preset (trim_preset),
    .trim_write  (trim_write),
    .trim        (trim)
  );

  gladyn_ctrl top (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .div        (div),
    .presc      (presc),
    .fld        (fld),
    .early      (top_early),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_write  (reg_write),
    .reg_rdata  (reg_rdata),
    .p          (p),
    .code       (code),
    .wide       (wide),
    .wideb      (wideb),
    .ip         (ip),
    .band       (band),
    .preset     (preset),
    .preset_sel (preset_sel),
    .fast       (fast),
    .locked     (locked),
    .trim       (top_trim)
  );

  // Run the reference, a divider 300 ps behind it and the prescaler
  always #(REF_PERIOD / 2) clk_ref = !clk_ref;
  always #(PRESC_PERIOD / 2) presc = !presc;

  always @(posedge clk_ref) begin
    #300 div = 1'b1;
    #1000 div = 1'b0;
  end

  // Drive the top's early high in a share of the cycles
  always @(posedge clk_ref)
    if (pattern_on) begin
      #1 top_early = pattern_step < early_quarters;
      pattern_step = (pattern_step + 1) % 4;
    end

  // Give up if the run hangs
  initial begin
    #(200_000 * REF_PERIOD);
    $display("FAIL trim test timed out");
    $fatal(1, "tb_bbpd_trim timed out");
  end

  task automatic fail(input string what);
    if (failures < 20)
      $display("FAIL %s at %0t ps", what, $time);
    failures++;
  endtask

  task automatic expect_trim(input string name, input logic [3:0] expected);
    if (trim !== expected)
      fail($sformatf("%s: trim %0d, expected %0d", name, trim, expected));
  endtask

  // Drive one cycle of the trim block
  // Early is sampled on the next falling edge and counted on the rising edge after it.
  task automatic drive(input logic decision, input logic enabled);
    @(posedge clk_ref);
    #1;
    early  = decision;
    enable = enabled;
    hold   = 1'b0;
  endtask

  // Drive one enabled cycle with the hold on
  task automatic drive_held(input logic decision);
    @(posedge clk_ref);
    #1;
    early  = decision;
    enable = 1'b1;
    hold   = 1'b1;
  endtask

  // Count the last enabled cycle and stop
  task automatic idle();
    drive(1'b0, 1'b0);
  endtask

  // Run one window with a number of early cycles, then stop
  task automatic window(input int highs);
    for (int k = 0; k < WINDOW; k++)
      drive(k < highs, 1'b1);
    idle();
  endtask

  // Write the code of the trim block
  task automatic load(input logic [3:0] value);
    @(posedge clk_ref);
    #1;
    trim_preset = value;
    trim_write  = 1'b1;
    @(posedge clk_ref);
    #1;
    trim_write  = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #100;
    data = reg_rdata;
  endtask

  // Run the top for some cycles and report a trim step
  task automatic hold_top(input int length, input logic [3:0] expected, input string name);
    repeat (length) begin
      @(negedge clk_ref);
      if (top_trim !== expected) begin
        fail($sformatf("%s: trim %0d, expected %0d", name, top_trim, expected));
        return;
      end
    end
  endtask

  // Wait for a trim step of the top and return the cycles taken
  task automatic wait_step(input logic [3:0] from, input int limit, output int cycles);
    cycles = 0;
    while (top_trim === from && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end
  endtask

  initial begin
    logic [15:0] data;
    int          errors_before;
    int          cycles;
    int          adapting[5] = '{512, 1024, 22101, 32768, 65023};
    int          holding[5] = '{0, 256, 511, 65024, 65280};

    $display("tb_bbpd_trim: starting");
    repeat (5) @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);

    // Start from the reset code
    errors_before = failures;
    expect_trim("after reset", 4'd4);
    if (top_trim !== 4'd4)
      fail($sformatf("top trim %0d after reset, expected 4", top_trim));
    if (failures == errors_before)
      $display("PASS reset code 4");

    // Step only after the 256th enabled cycle
    errors_before = failures;
    for (int k = 0; k < WINDOW; k++) begin
      drive(1'b0, 1'b1);
      expect_trim($sformatf("cycle %0d of the window", k), 4'd4);
    end
    idle();
    expect_trim("after a window with early low", 4'd5);
    for (int k = 0; k < WINDOW; k++)
      drive(1'b1, 1'b1);
    idle();
    expect_trim("after a window with early high", 4'd4);
    if (failures == errors_before)
      $display("PASS one step at the end of each 256-cycle window");

    // Lower the code above 144 early cycles and raise it below 112
    errors_before = failures;
    window(145);
    expect_trim("145 early cycles", 4'd3);
    window(200);
    expect_trim("200 early cycles", 4'd2);
    window(111);
    expect_trim("111 early cycles", 4'd3);
    window(40);
    expect_trim("40 early cycles", 4'd4);
    if (failures == errors_before)
      $display("PASS code lowered above 144 and raised below 112 early cycles");

    // Hold the code inside the band
    errors_before = failures;
    window(144);
    expect_trim("144 early cycles", 4'd4);
    window(128);
    expect_trim("128 early cycles", 4'd4);
    window(112);
    expect_trim("112 early cycles", 4'd4);
    window(130);
    expect_trim("130 early cycles", 4'd4);
    if (failures == errors_before)
      $display("PASS code held from 112 to 144 early cycles");

    // Restart the window after a disabled cycle
    errors_before = failures;
    for (int k = 0; k < 200; k++)
      drive(1'b0, 1'b1);
    drive(1'b0, 1'b0);
    for (int k = 0; k < 100; k++)
      drive(1'b0, 1'b1);
    idle();
    expect_trim("200 and 100 cycles split by a disabled cycle", 4'd4);
    for (int k = 0; k < 20 * WINDOW; k++)
      drive(1'b0, 1'b0);
    expect_trim("20 disabled windows with early low", 4'd4);
    for (int k = 0; k < WINDOW; k++)
      drive(1'b0, k % 2 == 0);
    idle();
    expect_trim("every other cycle enabled", 4'd4);
    if (failures == errors_before)
      $display("PASS disabled cycles neither count nor step and restart the window");

    // Saturate at both ends
    errors_before = failures;
    load(4'd1);
    expect_trim("write of 1", 4'd1);
    window(WINDOW);
    expect_trim("one window from 1 with early high", 4'd0);
    window(WINDOW);
    window(WINDOW);
    expect_trim("two windows at 0 with early high", 4'd0);
    load(4'd14);
    expect_trim("write of 14", 4'd14);
    window(0);
    expect_trim("one window from 14 with early low", 4'd15);
    window(0);
    window(0);
    expect_trim("two windows at 15 with early low", 4'd15);
    window(WINDOW);
    expect_trim("one window from 15 with early high", 4'd14);
    if (failures == errors_before)
      $display("PASS code saturates at 0 and 15");

    // Let a write set the code and restart the window
    errors_before = failures;
    load(4'd9);
    for (int k = 0; k < 200; k++)
      drive(1'b0, 1'b1);
    load(4'd7);
    expect_trim("write of 7 within a window", 4'd7);
    for (int k = 0; k < 100; k++)
      drive(1'b0, 1'b1);
    idle();
    expect_trim("100 cycles after the write", 4'd7);
    window(0);
    expect_trim("a window after the write", 4'd8);
    if (failures == errors_before)
      $display("PASS a write sets the code and restarts the window");

    // Hold the code and restart the window while held
    errors_before = failures;
    for (int k = 0; k < 20 * WINDOW; k++)
      drive_held(1'b0);
    idle();
    expect_trim("20 held windows with early low", 4'd8);
    for (int k = 0; k < 200; k++)
      drive(1'b0, 1'b1);
    drive_held(1'b0);
    for (int k = 0; k < 100; k++)
      drive(1'b0, 1'b1);
    idle();
    expect_trim("200 and 100 cycles split by a held cycle", 4'd8);
    for (int k = 0; k < 100; k++)
      drive_held(1'b1);
    for (int k = 0; k < WINDOW; k++) begin
      drive(1'b0, 1'b1);
      expect_trim($sformatf("cycle %0d after the hold ended", k), 4'd8);
    end
    idle();
    expect_trim("one window after the hold ended", 4'd9);
    load(4'd8);
    if (failures == errors_before)
      $display("PASS held cycles neither count nor step, and the window restarts when the hold ends");

    // Hold the top's code until the loop locks
    errors_before = failures;
    top_early = 1'b0;
    fld = 1'b1;
    write_register(8'h0a, 16'd16);
    write_register(8'h00, 16'h225f);
    hold_top(3 * WINDOW, 4'd4, "loop closed without lock");
    if (locked !== 1'b0 || top.state !== 3'd3)
      fail($sformatf("state %0d locked %b with fld high, expected 3 and 0", top.state, locked));
    fld = 1'b0;
    hold_top(64 + WINDOW - 8, 4'd4, "first window in lock");
    if (locked !== 1'b1 || top.state !== 3'd4)
      fail($sformatf("state %0d locked %b with fld low, expected 4 and 1", top.state, locked));
    wait_step(4'd4, 20, cycles);
    if (top_trim !== 4'd5)
      fail($sformatf("top trim %0d one window after lock, expected 5", top_trim));
    read_register(8'h0b, data);
    if (data !== 16'h0005)
      fail($sformatf("BBPD_TRIM reads 0x%04h, expected 0x0005", data));
    if (failures == errors_before)
      $display("PASS top holds the code before lock and raises it one window after");

    // Hold the top's code while the lock is lost
    errors_before = failures;
    fld = 1'b1;
    repeat (20) @(negedge clk_ref);
    if (locked !== 1'b0)
      fail("locked high with fld high");
    hold_top(3 * WINDOW, 4'd5, "lock lost");
    fld = 1'b0;
    wait_step(4'd5, 64 + WINDOW + 20, cycles);
    if (top_trim !== 4'd6)
      fail($sformatf("top trim %0d after the lock returned, expected 6", top_trim));
    if (failures == errors_before)
      $display("PASS top holds the code without lock and steps again %0d cycles after fld fell", cycles);

    // Hold the top's code with trim_en cleared
    errors_before = failures;
    write_register(8'h00, 16'h221d);
    read_register(8'h00, data);
    if (data[6] !== 1'b0)
      fail("CTRL.trim_en still set");
    hold_top(3 * WINDOW, 4'd6, "trim_en cleared");
    write_register(8'h00, 16'h225d);
    wait_step(4'd6, WINDOW + 20, cycles);
    if (top_trim !== 4'd7)
      fail($sformatf("top trim %0d after trim_en was set, expected 7", top_trim));
    if (failures == errors_before)
      $display("PASS top holds the code with trim_en cleared");

    // Skip the blanking after a channel write
    errors_before = failures;
    repeat (100) @(negedge clk_ref);
    write_register(8'h01, 16'd19);
    write_register(8'h02, 16'd13107);
    wait_step(4'd7, 2 * WINDOW + 300, cycles);
    if (top_trim !== 4'd8 || locked !== 1'b1)
      fail($sformatf("top trim %0d locked %b after the channel write, expected 8 and 1", top_trim, locked));
    if (cycles < 250 + WINDOW - 4 || cycles > 250 + WINDOW + 4)
      fail($sformatf("trim stepped %0d cycles after the channel write, expected about %0d", cycles, 250 + WINDOW));
    if (failures == errors_before)
      $display("PASS top skips the 250 blanking cycles and steps %0d cycles after the channel write", cycles);

    // Set the top's code through BBPD_TRIM and lower it with early high
    errors_before = failures;
    write_register(8'h0b, 16'hfff2);
    @(negedge clk_ref);
    if (top_trim !== 4'd2)
      fail($sformatf("top trim %0d after a write of 2", top_trim));
    read_register(8'h0b, data);
    if (data !== 16'h0002)
      fail($sformatf("BBPD_TRIM reads 0x%04h after a write of 2", data));
    top_early = 1'b1;
    wait_step(4'd2, WINDOW + 20, cycles);
    if (top_trim !== 4'd1)
      fail($sformatf("top trim %0d with early high, expected 1", top_trim));
    if (failures == errors_before)
      $display("PASS BBPD_TRIM write and read-back in the top, code lowered with early high");

    // Hold the top's code within 1/128 of an integer and adapt elsewhere
    // Each fraction is written in turn, held ones between adapting ones, with early high in one
    // or three quarters of the cycles, so an adapting code steps one window after the blanking.
    errors_before = failures;
    top_early = 1'b0;
    pattern_on = 1'b1;
    write_register(8'h0b, 16'd8);
    @(negedge clk_ref);
    for (int k = 0; k < 10; k++) begin
      int          fraction;
      logic        held;
      logic [3:0]  from;
      logic [3:0]  expected;

      fraction = k % 2 == 0 ? adapting[k / 2] : holding[k / 2];
      held = k % 2 == 1;
      early_quarters = k % 4 < 2 ? 1 : 3;
      from = top_trim;
      expected = held ? from : (early_quarters == 1 ? from + 4'd1 : from - 4'd1);
      write_register(8'h02, 16'(fraction));
      if (top.trim_hold !== held)
        fail($sformatf("fraction %0d: trim_hold %b, expected %b", fraction, top.trim_hold, held));
      if (held) begin
        hold_top(250 + 3 * WINDOW, from, $sformatf("fraction %0d, early in %0d of 4", fraction, early_quarters));
      end else begin
        wait_step(from, 250 + WINDOW + 20, cycles);
        if (top_trim !== expected)
          fail($sformatf("fraction %0d, early in %0d of 4: trim %0d, expected %0d", fraction, early_quarters,
                         top_trim, expected));
        else if (cycles < 250 + WINDOW - 4 || cycles > 250 + WINDOW + 4)
          fail($sformatf("fraction %0d: trim stepped %0d cycles after the write, expected about %0d", fraction,
                         cycles, 250 + WINDOW));
      end
      if (locked !== 1'b1)
        fail($sformatf("fraction %0d: locked low", fraction));
    end
    pattern_on = 1'b0;
    if (failures == errors_before)
      $display("PASS top holds the code for fractions 0, 256, 511, 65024, 65280 and adapts for 512, 1024, 22101, 32768, 65023");

    $display("tb_bbpd_trim: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_bbpd_trim failed");
    $finish;
  end

endmodule
