// Band search testbench
`timescale 1ps/1ps

module tb_band_search;

  localparam int  REF_PERIOD = 4000;
  localparam real F_REF      = 250.0e6;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [12:0] target = 13'd0;
  logic [12:0] count = 13'd0;
  wire  [4:0]  band;
  wire  [1:0]  preset_sel;
  wire         busy;
  wire         done;
  wire  [4:0]  found;
  wire  [12:0] count_low;
  wire  [12:0] count_high;
  wire         fail;
  wire         reach_valid;

  real prescaler_phase = 0.0;
  int  failures = 0;
  int  done_pulses = 0;

  band_search dut (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .start       (start),
    .target      (target),
    .count       (count),
    .band        (band),
    .preset_sel  (preset_sel),
    .busy        (busy),
    .done        (done),
    .found       (found),
    .count_low   (count_low),
    .count_high  (count_high),
    .fail        (fail),
    .reach_valid (reach_valid)
  );

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  // Ring frequency of a band at the preset level, slightly bent like a real DAC
  function automatic real ring_frequency(input int code, input logic [1:0] level);
    real centre;
    centre = 1.596e9 + code * 143.0e6 + code * code * 0.3e6;
    case (level)
      2'b00:   return centre - 114.0e6;
      2'b01:   return centre;
      default: return centre + 114.0e6;
    endcase
  endfunction

  // Count the prescaler output of the ring at the band and level in use
  always @(posedge clk_ref) begin
    real frequency;
    #500;
    frequency = ring_frequency(band, preset_sel);
    #500;
    prescaler_phase += frequency / 8.0 / F_REF;
    count = 13'(longint'($floor(prescaler_phase)) % 8192);
  end

  always @(posedge clk_ref)
    if (done === 1'b1)
      done_pulses++;

  task automatic fail_with(input string what);
    $display("FAIL %s", what);
    failures++;
  endtask

  // Target count 32 N of a frequency, as the top forms it from N_int and the fraction
  function automatic logic [12:0] target_of(input real frequency);
    longint ratio;
    ratio = longint'($floor(frequency / F_REF * 65536.0));
    return 13'({ratio[20:16], ratio[15:11]});
  endfunction

  // Band whose count at 0.325 V lies nearest the target
  function automatic int nearest_band(input logic [12:0] goal);
    int  best;
    real best_distance;
    real distance;
    best = 0;
    best_distance = 1.0e9;
    for (int b = 1; b < 32; b++) begin
      distance = ring_frequency(b, 2'b01) * 32.0 / F_REF - goal;
      if (distance < 0.0)
        distance = -distance;
      if (distance < best_distance) begin
        best = b;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // Run one search and check the band, its counts and the verdict
  task automatic search(input real frequency, input logic expect_fail, input string name);
    int          expected_band;
    int          model_low;
    int          model_high;
    int          cycles;
    int          pulses_before;
    int          errors_before;
    logic [1:0]  last_level;
    int          level_changes;

    errors_before = failures;
    pulses_before = done_pulses;
    target = target_of(frequency);
    expected_band = nearest_band(target);
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    if (busy !== 1'b1 || reach_valid !== 1'b0)
      fail_with($sformatf("%s: busy=%b reach_valid=%b after start", name, busy, reach_valid));

    // Follow the preset levels: 0.325 V for the five steps, then 0.20 V, then 0.45 V
    cycles = 0;
    last_level = preset_sel;
    level_changes = 0;
    while (busy === 1'b1 && cycles < 5000) begin
      @(negedge clk_ref);
      cycles++;
      if (preset_sel !== last_level) begin
        level_changes++;
        if (!((last_level == 2'b01 && preset_sel == 2'b00) ||
              (last_level == 2'b00 && preset_sel == 2'b10) ||
              (last_level == 2'b10 && preset_sel == 2'b01)))
          fail_with($sformatf("%s: preset_sel went from %b to %b", name, last_level, preset_sel));
        last_level = preset_sel;
      end
    end
    repeat (2) @(negedge clk_ref);

    model_low = int'(ring_frequency(expected_band, 2'b00) * 32.0 / F_REF);
    model_high = int'(ring_frequency(expected_band, 2'b10) * 32.0 / F_REF);
    if (busy !== 1'b0)
      fail_with($sformatf("%s: still busy after %0d cycles", name, cycles));
    if (cycles < 7 * 288 || cycles > 7 * 288 + 4)
      fail_with($sformatf("%s: search took %0d cycles, expected about %0d", name, cycles, 7 * 288));
    if (level_changes != 3)
      fail_with($sformatf("%s: %0d preset level changes, expected 3", name, level_changes));
    if (done_pulses != pulses_before + 1)
      fail_with($sformatf("%s: %0d done pulses", name, done_pulses - pulses_before));
    if (found !== 5'(expected_band) || band !== 5'(expected_band))
      fail_with($sformatf("%s: found %0d (band %0d), nearest is %0d", name, found, band, expected_band));
    if (count_low > model_low + 1 || count_low + 1 < model_low ||
        count_high > model_high + 1 || count_high + 1 < model_high)
      fail_with($sformatf("%s: counts %0d and %0d, model %0d and %0d", name, count_low, count_high,
                          model_low, model_high));
    if (fail !== expect_fail || reach_valid !== 1'b1)
      fail_with($sformatf("%s: fail=%b reach_valid=%b, expected fail=%b", name, fail, reach_valid,
                          expect_fail));
    if (failures == errors_before)
      $display("PASS %s: target %0d, band %0d, reach %0d to %0d, fail=%b", name, target, found,
               count_low, count_high, fail);
  endtask

  initial begin
    real centre;

    $display("tb_band_search: starting");
    repeat (3) @(posedge clk_ref);
    #1000 rst_n = 1'b1;

    // Search the ends and the middle of the range
    search(2.4e9, 1'b0, "2.4 GHz");
    search(3.6e9, 1'b0, "3.6 GHz");
    search(4.8e9, 1'b0, "4.8 GHz");

    // Keep the nearer band for targets between two band centres
    centre = (ring_frequency(12, 2'b01) + ring_frequency(13, 2'b01)) / 2.0;
    search(centre + 35.0e6, 1'b0, "three quarters from band 12 to 13");
    search(centre - 35.0e6, 1'b0, "one quarter from band 12 to 13");
    centre = (ring_frequency(15, 2'b01) + ring_frequency(16, 2'b01)) / 2.0;
    search(centre + 35.0e6, 1'b0, "three quarters from band 15 to 16");
    search(centre - 35.0e6, 1'b0, "one quarter from band 15 to 16");

    // Fail just beyond band 31's reach and pass just inside it
    search(ring_frequency(31, 2'b10) - 20.0e6, 1'b0, "just inside band 31's reach");
    search(ring_frequency(31, 2'b10) + 20.0e6, 1'b1, "just beyond band 31's reach");
    search(7.5e9, 1'b1, "far beyond the top band");

    // Restart in the middle of a search
    target = target_of(3.0e9);
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    repeat (700) @(negedge clk_ref);
    search(4.2e9, 1'b0, "4.2 GHz started during another search");

    $display("tb_band_search: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_band_search failed");
    $finish;
  end

endmodule
