// Accumulator testbench
`timescale 1ps/1ps

module tb_accumulator;

  localparam int VCO_PERIOD = 208;
  localparam int LENGTH     = 2000;

  logic        vco = 1'b0;
  logic        div = 1'b0;
  logic        rst_n;
  logic [4:0]  n_int;
  logic [15:0] fraction;
  logic [15:0] residue_start;
  logic        clear = 1'b0;
  logic        dither = 1'b0;
  wire  [4:0]  p;
  wire  [16:0] residue;

  int failures = 0;
  int reported = 0;
  int pattern [5];

  accumulator dut (
    .div           (div),
    .rst_n         (rst_n),
    .n_int         (n_int),
    .fraction      (fraction),
    .residue_start (residue_start),
    .clear         (clear),
    .dither        (dither),
    .p             (p),
    .residue       (residue)
  );

  always #(VCO_PERIOD / 2) vco = !vco;

  // Record a failure and print the first few
  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL %s at %0t ps", what, $time);
      reported++;
    end
  endtask

  // Divide the VCO by the modulus held at each divider edge, as the MMD does
  task automatic divider_cycle(output int modulus);
    @(posedge vco);
    modulus = p;
    div = 1'b1;
    repeat (2) @(posedge vco);
    div = 1'b0;
    repeat (modulus - 3) @(posedge vco);
  endtask

  // Count VCO periods per divider cycle and compare with an ideal divider
  task automatic run_channel(input int n, input int frac, input int start,
                             input string name);
    longint ideal_residue;
    longint carry_sum;
    longint lateness;
    int     modulus;
    int     total;
    int     expected_p;
    int     errors_before;

    errors_before = failures;
    n_int = n[4:0];
    fraction = frac[15:0];
    residue_start = start[15:0];

    // Reset and check the outputs before the first edge
    rst_n = 1'b0;
    repeat (3) @(posedge vco);
    if ((^{p, residue} === 1'bx))
      fail($sformatf("%s unknown output in reset", name));
    expected_p = n + int'((longint'(start) + frac) >> 16);
    if (p !== expected_p[4:0])
      fail($sformatf("%s p=%0d in reset, expected %0d", name, p, expected_p));
    if (residue !== start[15:0])
      fail($sformatf("%s residue=%0d in reset, expected %0d", name, residue, start));
    @(negedge vco);
    rst_n = 1'b1;

    // Step through the channel and track the ideal edge times
    ideal_residue = start;
    carry_sum = 0;
    total = 0;
    for (int k = 1; k <= LENGTH; k++) begin
      divider_cycle(modulus);
      expected_p = n + int'((ideal_residue + frac) >> 16);
      ideal_residue = (ideal_residue + frac) & 16'hffff;
      if ((^{p, residue} === 1'bx))
        fail($sformatf("%s unknown output after edge %0d", name, k));
      if (modulus != expected_p)
        fail($sformatf("%s p=%0d after edge %0d, expected %0d", name, modulus, k, expected_p));
      if (residue !== ideal_residue[15:0])
        fail($sformatf("%s residue=%0d after edge %0d, expected %0d", name, residue, k, ideal_residue));
      if (modulus != pattern[(k - 1) % 5])
        fail($sformatf("%s p=%0d after edge %0d breaks the pattern", name, modulus, k));

      // Check that the next edge is early by the residue against k N
      total += modulus;
      lateness = 64'(total) * 65536 - (64'(k) * (64'(n) * 65536 + frac) + start);
      if (lateness != -longint'(residue))
        fail($sformatf("%s edge %0d is %0d/65536 VCO periods late, residue %0d",
                       name, k + 1, lateness, residue));
    end

    if (failures == errors_before)
      $display("PASS %s: %0d divider cycles, p follows %0d,%0d,%0d,%0d,%0d, edges early by the residue",
               name, LENGTH, pattern[0], pattern[1], pattern[2], pattern[3], pattern[4]);
  endtask

  // Dither an integer channel and check the pairs, the residue's top bit and the mean ratio
  // A pair shortens one cycle and lengthens the next by a VCO period, every 16 edges, so the
  // edge between them is early by one period and the channel's ratio stays exact.
  task automatic run_dither(input int n, input string name);
    int     modulus;
    int     total;
    int     pairs;
    int     since;
    int     errors_before;
    longint lateness;

    errors_before = failures;
    n_int = n[4:0];
    fraction = 16'd0;
    residue_start = 16'd0;
    rst_n = 1'b0;
    repeat (3) @(posedge vco);
    @(negedge vco);
    rst_n = 1'b1;
    dither = 1'b1;
    total = 0;
    pairs = 0;
    since = 0;
    for (int k = 1; k <= LENGTH; k++) begin
      divider_cycle(modulus);
      total += modulus;
      since++;
      if (modulus == n - 1) begin
        pairs++;
        if (since != 16 && pairs > 1)
          fail($sformatf("%s pair %0d starts %0d edges after the last", name, pairs, since));
        since = 0;
        if (residue !== 17'h10000)
          fail($sformatf("%s residue=%0h inside a pair at edge %0d, expected 10000", name, residue, k));
      end else if (modulus == n + 1) begin
        if (since != 1)
          fail($sformatf("%s p=%0d at edge %0d without a pair before it", name, modulus, k));
        if (residue !== 17'd0)
          fail($sformatf("%s residue=%0h after a pair at edge %0d", name, residue, k));
      end else if (modulus != n) begin
        fail($sformatf("%s p=%0d at edge %0d", name, modulus, k));
      end
      lateness = 64'(total) * 65536 - 64'(k) * 64'(n) * 65536;
      if (lateness != -longint'(residue))
        fail($sformatf("%s edge %0d is %0d/65536 VCO periods late, residue %0h", name, k + 1, lateness, residue));
    end
    if (pairs < LENGTH / 16 - 1)
      fail($sformatf("%s %0d pairs in %0d edges", name, pairs, LENGTH));

    // Stop the pairs on a fractional channel
    fraction = 16'd13107;
    for (int k = 1; k <= 100; k++) begin
      divider_cycle(modulus);
      if (residue[16] !== 1'b0 || (modulus != n && modulus != n + 1))
        fail($sformatf("%s p=%0d residue=%0h with dither on a fractional channel", name, modulus, residue));
    end

    // Hold the residue at zero while clear is high
    clear = 1'b1;
    repeat (3) divider_cycle(modulus);
    if (residue !== 17'd0 || p !== n[4:0])
      fail($sformatf("%s residue=%0h p=%0d under clear", name, residue, p));
    clear = 1'b0;
    dither = 1'b0;

    if (failures == errors_before)
      $display("PASS %s: %0d dither pairs of %0d,%0d every 16 edges, edges early by the 17-bit residue, %0d VCO periods in %0d edges",
               name, pairs, n - 1, n + 1, total, LENGTH);
  endtask

  initial begin
    $display("tb_accumulator: starting");
    pattern = '{19, 19, 19, 19, 20};
    run_channel(19, 13107, 13107, "N=19.2");
    pattern = '{9, 10, 9, 10, 10};
    run_channel(9, 39322, 0, "N=9.6");
    pattern = '{12, 12, 12, 12, 12};
    run_channel(12, 0, 0, "N=12");
    pattern = '{20, 19, 19, 20, 19};
    run_channel(19, 26214, 40200, "N=19.4");

    // Reset in the middle of a run
    rst_n = 1'b0;
    #1;
    if (p !== 5'd20 || residue !== 16'd40200)
      fail("asynchronous reset did not restore p and the starting residue");
    else
      $display("PASS asynchronous reset restores the starting residue and its ratio");

    run_dither(10, "N=10 dithered");

    $display("tb_accumulator: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_accumulator failed");
    $finish;
  end

endmodule
