// Register block testbench
`timescale 1ps/1ps

module tb_regs;

  localparam int REF_PERIOD = 4000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  addr = 8'h00;
  logic [15:0] wdata = 16'h0000;
  logic        write = 1'b0;
  wire  [15:0] rdata;

  wire         enable;
  wire         start;
  wire         dapd_en;
  wire         lms_en;
  wire         force_band;
  wire         preset_mode;
  wire         trim_en;
  wire  [6:0]  fld_hold;
  wire  [4:0]  n_int;
  wire  [15:0] fraction;
  wire         channel_write;
  wire  [4:0]  forced_band;
  wire  [15:0] gain_preset;
  wire         gain_write;
  wire  [15:0] bias_wait;
  wire  [3:0]  trim_preset;
  wire         trim_write;
  logic [4:0]  band = 5'd0;
  wire  [3:0]  ip;

  logic [4:0]  found_band = 5'd21;
  logic [12:0] count_low = 13'd601;
  logic [12:0] count_high = 13'd655;
  logic [15:0] gain = 16'd19300;
  logic        locked = 1'b0;
  logic        lost = 1'b0;
  logic        search_fail = 1'b0;
  logic        cal_fail = 1'b0;
  logic        monitor_fail = 1'b0;
  logic        lock_timeout = 1'b0;
  logic [2:0]  state = 3'd5;
  logic [12:0] monitor_count = 13'd2458;
  logic [10:0] monitor_fld = 11'd1024;
  logic [3:0]  trim = 4'd4;

  int failures = 0;
  int start_pulses = 0;
  int channel_pulses = 0;
  int gain_pulses = 0;
  int trim_pulses = 0;

  regs dut (
    .clk_ref       (clk_ref),
    .rst_n         (rst_n),
    .addr          (addr),
    .wdata         (wdata),
    .write         (write),
    .rdata         (rdata),
    .enable        (enable),
    .start         (start),
    .dapd_en       (dapd_en),
    .lms_en        (lms_en),
    .force_band    (force_band),
    .preset_mode   (preset_mode),
    .trim_en       (trim_en),
    .fld_hold      (fld_hold),
    .n_int         (n_int),
    .fraction      (fraction),
    .channel_write (channel_write),
    .forced_band   (forced_band),
    .gain_preset   (gain_preset),
    .gain_write    (gain_write),
    .bias_wait     (bias_wait),
    .trim_preset   (trim_preset),
    .trim_write    (trim_write),
    .band          (band),
    .ip            (ip),
    .found_band    (found_band),
    .count_low     (count_low),
    .count_high    (count_high),
    .gain          (gain),
    .locked        (locked),
    .lost          (lost),
    .search_fail   (search_fail),
    .cal_fail      (cal_fail),
    .monitor_fail  (monitor_fail),
    .lock_timeout  (lock_timeout),
    .state         (state),
    .monitor_count (monitor_count),
    .monitor_fld   (monitor_fld),
    .trim          (trim)
  );

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  // Count the strobes
  always @(posedge clk_ref) begin
    if (start === 1'b1)
      start_pulses++;
    if (channel_write === 1'b1)
      channel_pulses++;
    if (gain_write === 1'b1)
      gain_pulses++;
    if (trim_write === 1'b1)
      trim_pulses++;
  end

  // Compare and report one value
  task automatic expect_value(input string name, input logic [15:0] value, input logic [15:0] expected);
    if (value !== expected) begin
      $display("FAIL %s = 0x%04h, expected 0x%04h", name, value, expected);
      failures++;
    end
  endtask

  // Write one register on the rising edge
  task automatic write_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge clk_ref);
    write = 1'b0;
  endtask

  // Read one register
  task automatic read_register(input logic [7:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    addr = address;
    #100;
    data = rdata;
  endtask

  task automatic check_register(input logic [7:0] address, input logic [15:0] expected);
    logic [15:0] data;
    read_register(address, data);
    expect_value($sformatf("register 0x%02h", address), data, expected);
  endtask

  initial begin
    logic [15:0] data;
    int          errors_before;

    $display("tb_regs: starting");
    repeat (3) @(posedge clk_ref);
    #1000 rst_n = 1'b1;

    // Check the reset values
    errors_before = failures;
    check_register(8'h00, 16'h344c);
    check_register(8'h01, 16'd19);
    check_register(8'h02, 16'd13107);
    check_register(8'h03, 16'h1510);
    check_register(8'h04, 16'd601);
    check_register(8'h05, 16'd655);
    check_register(8'h06, 16'd19300);
    check_register(8'h07, 16'h00a0);
    check_register(8'h08, 16'd2458);
    check_register(8'h09, 16'd1024);
    check_register(8'h0a, 16'd24576);
    check_register(8'h10, 16'h2222);
    check_register(8'h11, 16'h4333);
    check_register(8'h12, 16'h5544);
    check_register(8'h13, 16'h7666);
    check_register(8'h14, 16'h8887);
    check_register(8'h15, 16'haaaa);
    check_register(8'h16, 16'haaaa);
    check_register(8'h17, 16'haaaa);
    check_register(8'h0b, 16'h0004);
    check_register(8'h0c, 16'h0000);
    check_register(8'h18, 16'h0000);
    check_register(8'hff, 16'h0000);
    expect_value("enable, start, force_band, preset_mode", {12'd0, enable, start, force_band, preset_mode}, 16'h0);
    expect_value("dapd_en, lms_en, trim_en", {13'd0, dapd_en, lms_en, trim_en}, 16'h7);
    expect_value("trim_preset", {12'd0, trim_preset}, 16'd4);
    expect_value("trim_write", {15'd0, trim_write}, 16'd0);
    expect_value("fld_hold", {9'd0, fld_hold}, 16'd52);
    expect_value("n_int", {11'd0, n_int}, 16'd19);
    expect_value("fraction", fraction, 16'd13107);
    expect_value("gain_preset", gain_preset, 16'd19232);
    expect_value("bias_wait", bias_wait, 16'd24576);
    if (failures == errors_before)
      $display("PASS reset values");

    // Write CTRL with start and check that start clears itself
    errors_before = failures;
    write_register(8'h00, 16'h403b);
    check_register(8'h00, 16'h4039);
    expect_value("CTRL fields", {10'd0, preset_mode, force_band, lms_en, dapd_en, start, enable}, 16'h39);
    expect_value("fld_hold", {9'd0, fld_hold}, 16'h40);
    if (start_pulses != 1) begin
      $display("FAIL start pulsed %0d times, expected once", start_pulses);
      failures++;
    end
    write_register(8'h00, 16'h2209);
    write_register(8'h00, 16'h2249);
    check_register(8'h00, 16'h2249);
    expect_value("trim_en", {15'd0, trim_en}, 16'd1);
    if (failures == errors_before)
      $display("PASS CTRL write, read-back and one start pulse");

    // Keep the integer part in its shadow until the fraction is written
    errors_before = failures;
    write_register(8'h01, 16'd9);
    check_register(8'h01, 16'd9);
    expect_value("n_int before the fraction write", {11'd0, n_int}, 16'd19);
    if (channel_pulses != 0) begin
      $display("FAIL CHANNEL_INT write pulsed channel_write");
      failures++;
    end
    write_register(8'h02, 16'd39322);
    expect_value("n_int after the fraction write", {11'd0, n_int}, 16'd9);
    expect_value("fraction", fraction, 16'd39322);
    check_register(8'h02, 16'd39322);
    if (channel_pulses != 1) begin
      $display("FAIL channel_write pulsed %0d times, expected once", channel_pulses);
      failures++;
    end
    if (failures == errors_before)
      $display("PASS channel commits on the fraction write with one channel_write pulse");

    // Write the band, gain and bias wait
    errors_before = failures;
    write_register(8'h03, 16'hff07);
    check_register(8'h03, 16'h1507);
    expect_value("forced_band", {11'd0, forced_band}, 16'd7);
    write_register(8'h06, 16'd20000);
    expect_value("gain_preset", gain_preset, 16'd20000);
    check_register(8'h06, 16'd19300);
    if (gain_pulses != 1) begin
      $display("FAIL gain_write pulsed %0d times, expected once", gain_pulses);
      failures++;
    end
    write_register(8'h0a, 16'd100);
    check_register(8'h0a, 16'd100);
    expect_value("bias_wait", bias_wait, 16'd100);
    write_register(8'h04, 16'h1234);
    check_register(8'h04, 16'd601);
    if (failures == errors_before)
      $display("PASS BAND, DTC_GAIN and BIAS_WAIT writes, read-only counts");

    // Write the trim and read back the code in use
    errors_before = failures;
    write_register(8'h0b, 16'hfff9);
    expect_value("trim_preset", {12'd0, trim_preset}, 16'd9);
    check_register(8'h0b, 16'h0004);
    if (trim_pulses != 1) begin
      $display("FAIL trim_write pulsed %0d times, expected once", trim_pulses);
      failures++;
    end
    trim = 4'd11;
    check_register(8'h0b, 16'h000b);
    if (failures == errors_before)
      $display("PASS BBPD_TRIM write with one trim_write pulse, read-back of the code in use");

    // Fill the pump table and look up every band
    errors_before = failures;
    for (int k = 0; k < 8; k++)
      write_register(8'(8'h10 + k), 16'({4'(4 * k + 3), 4'(4 * k + 2), 4'(4 * k + 1), 4'(4 * k)}));
    for (int k = 0; k < 8; k++)
      check_register(8'(8'h10 + k), 16'({4'(4 * k + 3), 4'(4 * k + 2), 4'(4 * k + 1), 4'(4 * k)}));
    for (int b = 0; b < 32; b++) begin
      band = 5'(b);
      #10;
      expect_value($sformatf("ip of band %0d", b), {12'd0, ip}, 16'(b % 16));
    end
    if (failures == errors_before)
      $display("PASS IP_TABLE write, read-back and lookup of all 32 bands");

    // Set loss of lock and clear it by writing 1
    errors_before = failures;
    locked = 1'b1;
    search_fail = 1'b1;
    cal_fail = 1'b1;
    monitor_fail = 1'b1;
    state = 3'd4;
    @(negedge clk_ref);
    lost = 1'b1;
    @(negedge clk_ref);
    lost = 1'b0;
    check_register(8'h07, 16'h009f);
    write_register(8'h07, 16'h0000);
    check_register(8'h07, 16'h009f);
    write_register(8'h07, 16'h0002);
    check_register(8'h07, 16'h009d);
    lock_timeout = 1'b1;
    check_register(8'h07, 16'h019d);
    lock_timeout = 1'b0;
    if (failures == errors_before)
      $display("PASS STATUS fields, sticky loss of lock cleared by writing 1");

    // Reset clears the registers
    errors_before = failures;
    rst_n = 1'b0;
    #100;
    expect_value("n_int in reset", {11'd0, n_int}, 16'd19);
    expect_value("ip of band 31 in reset", {12'd0, ip}, 16'd10);
    rst_n = 1'b1;
    if (failures == errors_before)
      $display("PASS asynchronous reset restores the registers");

    $display("tb_regs: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_regs failed");
    $finish;
  end

endmodule
