// Reset testbench of the logic top
`timescale 1ps/1ps

module tb_gladyn_reset;

  localparam int REF_PERIOD   = 4000;
  localparam int PRESC_PERIOD = 1666;

  logic        clk_ref = 1'b0;
  logic        div = 1'b0;
  logic        presc = 1'b0;
  logic        rst_n = 1'b0;
  logic        fld = 1'b0;
  logic        early = 1'b0;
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
  wire  [3:0]  trim;

  int unknowns = 0;

  gladyn_ctrl dut (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .div        (div),
    .presc      (presc),
    .fld        (fld),
    .early      (early),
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
    .trim       (trim)
  );

  // Run the reference, a divider 300 ps behind it and the prescaler
  always #(REF_PERIOD / 2) clk_ref = !clk_ref;
  always #(PRESC_PERIOD / 2) presc = !presc;

  always @(posedge clk_ref) begin
    #300 div = 1'b1;
    #1000 div = 1'b0;
  end

  // Count unknown bits of a vector
  function automatic int unknown_bits(input logic [31:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // Count and name the unknown bits of one output
  task automatic check_output(input string name, input logic [31:0] value, input int width);
    int count;
    count = unknown_bits(value, width);
    if (count != 0)
      $display("FAIL %s has %0d unknown bits", name, count);
    unknowns += count;
  endtask

  // Give up if the run hangs
  initial begin
    #(1000 * REF_PERIOD);
    $display("FAIL reset test timed out");
    $fatal(1, "tb_gladyn_reset timed out");
  end

  initial begin
    int register_unknowns;

    $display("tb_gladyn_reset: holding reset for 10 reference cycles");
    repeat (10) @(posedge clk_ref);
    #1000 rst_n = 1'b1;

    // Let every domain leave reset
    repeat (20) @(posedge clk_ref);
    @(negedge clk_ref);
    #500;

    // Check the outputs
    check_output("p", 32'(p), 5);
    check_output("code", 32'(code), 10);
    check_output("wide", 32'(wide), 1);
    check_output("wideb", 32'(wideb), 1);
    check_output("ip", 32'(ip), 4);
    check_output("band", 32'(band), 5);
    check_output("preset", 32'(preset), 1);
    check_output("preset_sel", 32'(preset_sel), 2);
    check_output("fast", 32'(fast), 1);
    check_output("locked", 32'(locked), 1);
    check_output("trim", 32'(trim), 4);
    if (trim !== 4'd4)
      $display("FAIL trim is %b after reset, expected 0100", trim);
    if (fast !== 1'b0)
      $display("FAIL fast is %b after reset, expected 0", fast);

    // Read every address
    register_unknowns = 0;
    for (int address = 0; address < 256; address++) begin
      reg_addr = 8'(address);
      #10;
      if (unknown_bits(32'(reg_rdata), 16) != 0)
        $display("FAIL reg_rdata at address 0x%02h has %0d unknown bits",
                 8'(address), unknown_bits(32'(reg_rdata), 16));
      register_unknowns += unknown_bits(32'(reg_rdata), 16);
    end
    unknowns += register_unknowns;

    // Check the trim register and its enable
    reg_addr = 8'h00;
    #10;
    if (reg_rdata[6] !== 1'b1)
      $display("FAIL CTRL.trim_en reads %b after reset, expected 1", reg_rdata[6]);
    reg_addr = 8'h0b;
    #10;
    if (reg_rdata !== 16'h0004)
      $display("FAIL BBPD_TRIM reads %h after reset, expected 0004", reg_rdata);
    reg_addr = 8'h00;

    if (unknowns == 0)
      $display("PASS every output and every register known after reset");
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $fatal(1, "tb_gladyn_reset failed");
    $finish;
  end

endmodule
