// Logic top testbench with a behavioural loop
`timescale 1ps/1fs

module tb_gladyn_ctrl;

  localparam real REF_PERIOD = 4000.0;
  localparam real F_REF      = 250.0e6;

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] BIAS   = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] CLOSED = 3'd3;
  localparam logic [2:0] LMS    = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        div = 1'b0;
  logic        presc = 1'b0;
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

  // Behavioural loop state
  real  ratio = 19.2;
  real  ring_error = 0.0;
  real  presc_half_period = 833.0;
  real  ring_shift = 0.0;
  int   acquire_cycles = 40;
  int   acquiring = 0;
  logic was_preset = 1'b1;
  logic in_lock = 1'b0;
  logic div_stopped = 1'b0;
  logic fld_forced = 1'b0;
  int   wide_cycles = 0;
  int   fast_cycles = 0;
  int   searches = 0;
  logic [2:0] last_state = 3'd0;

  int failures = 0;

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

  always #(REF_PERIOD / 2.0) clk_ref = !clk_ref;

  initial begin
    #777.0;
    forever #(presc_half_period) presc = !presc;
  end

  // Ring frequency of a band at a control voltage given as the preset level
  // ring_shift moves every band, as the ring's bias does while it relaxes after the bypass.
  function automatic real ring_frequency(input int code, input logic [1:0] level);
    real centre;
    centre = 1.596e9 + code * 143.0e6 + code * code * 0.3e6;
    case (level)
      2'b00:   return (centre - 114.0e6) * (1.0 + ring_shift);
      2'b01:   return centre * (1.0 + ring_shift);
      default: return (centre + 114.0e6) * (1.0 + ring_shift);
    endcase
  endfunction

  // Act as the analog loop once a reference cycle
  // With the preset on the ring runs at the preset level. With the loop closed it
  // locks to the channel after a short acquisition when the band reaches it, and
  // otherwise sits at a rail with the divider far off.
  always @(posedge clk_ref) begin
    real frequency;
    real low;
    real high;

    if (preset === 1'b1) begin
      frequency = ring_frequency(band, preset_sel);
      in_lock = 1'b0;
    end else begin
      if (was_preset)
        acquiring = acquire_cycles;
      low = ring_frequency(band, 2'b00);
      high = ring_frequency(band, 2'b10);
      frequency = ratio * F_REF;
      in_lock = frequency >= low && frequency <= high;
      if (frequency < low)
        frequency = low;
      if (frequency > high)
        frequency = high;
      frequency *= 1.0 + ring_error;
    end
    was_preset = preset === 1'b1;
    presc_half_period = 4.0e12 / frequency;

    fork
      if (!div_stopped && (preset === 1'b1 || in_lock)) begin
        #300 div = 1'b1;
        #1000 div = 1'b0;
      end
      begin
        #1500;
        fld = preset !== 1'b1 && (!in_lock || acquiring > 0 || fld_forced);
        early = $urandom_range(1);
        if (acquiring > 0)
          acquiring--;
      end
    join_none
  end

  always @(negedge clk_ref) begin
    if (wide === 1'b1)
      wide_cycles++;
    if (fast === 1'b1)
      fast_cycles++;
    if (dut.state === SEARCH && last_state !== SEARCH)
      searches++;
    last_state = dut.state;
  end

  task automatic fail(input string what);
    $display("FAIL %s at %0t ps", what, $realtime);
    failures++;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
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

  function automatic logic [2:0] state();
    return dut.state;
  endfunction

  // Write a channel as N_int then fraction
  task automatic set_channel(input real new_ratio);
    int whole;
    int fraction;
    whole = int'($floor(new_ratio));
    fraction = int'($floor((new_ratio - whole) * 65536.0));
    ratio = whole + fraction / 65536.0;
    write_register(8'h01, 16'(whole));
    write_register(8'h02, 16'(fraction));
  endtask

  // Wait for a state and return the cycles taken
  task automatic wait_state(input logic [2:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (state() !== wanted && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end
    if (state() !== wanted)
      fail($sformatf("state %0d not reached within %0d cycles, state is %0d", wanted, limit, state()));
  endtask

  // Check that the state stays put for some cycles
  task automatic hold_state(input logic [2:0] wanted, input int length, input string name);
    repeat (length) begin
      @(negedge clk_ref);
      if (state() !== wanted) begin
        fail($sformatf("%s: state %0d, expected %0d", name, state(), wanted));
        return;
      end
    end
  endtask

  // Band whose centre lies nearest the channel
  function automatic int nearest_band(input real channel);
    int best;
    best = 1;
    for (int b = 2; b < 32; b++)
      if ($abs(ring_frequency(b, 2'b01) - channel * F_REF) <
          $abs(ring_frequency(best, 2'b01) - channel * F_REF))
        best = b;
    return best;
  endfunction

  initial begin
    logic [15:0] data;
    logic [15:0] gain_before;
    logic [15:0] gain_after;
    int          cycles;
    int          expected_band;
    int          errors_before;
    int          locked_band;
    int          first_band;
    int          searches_before;
    int          fast_before;
    int          fast_first;
    int          fast_last;
    logic [15:0] gain_closed;
    logic [15:0] gain_searched;
    longint      expected_gain;

    $display("tb_gladyn_ctrl: starting");
    repeat (5) @(posedge clk_ref);
    #1000.0 rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);

    // Idle after reset with the preset on at 0.325 V
    errors_before = failures;
    if (state() !== RESET || preset !== 1'b1 || preset_sel !== 2'b01 || band !== 5'd16 ||
        locked !== 1'b0 || ip !== 4'd7 || wide !== 1'b0)
      fail($sformatf("after reset: state %0d preset %b preset_sel %b band %0d locked %b ip %0d",
                     state(), preset, preset_sel, band, locked, ip));
    hold_state(RESET, 50, "without start");
    if (failures == errors_before)
      $display("PASS idle after reset with the preset at 0.325 V and band 16");

    // Start with the reset bias wait: the filter bypass for its first 2,048 cycles
    errors_before = failures;
    read_register(8'h0a, data);
    if (data !== 16'd24576)
      fail($sformatf("BIAS_WAIT %0d after reset, expected 24576", data));
    write_register(8'h00, 16'h220f);
    wait_state(BIAS, 3, cycles);
    fast_before = fast_cycles;
    fast_first = -1;
    fast_last = -1;
    cycles = 0;
    while (state() === BIAS && cycles < 30000) begin
      if (fast === 1'b1) begin
        if (fast_first < 0)
          fast_first = cycles;
        fast_last = cycles;
      end
      @(negedge clk_ref);
      cycles++;
    end
    if (cycles != 24577)
      fail($sformatf("bias wait of %0d cycles, expected 24577", cycles));
    if (fast_cycles - fast_before != 2048 || fast_last - fast_first != 2047 || fast_first > 1)
      fail($sformatf("fast high in %0d cycles, from cycle %0d to %0d of the bias wait, expected 2048 from its start",
                     fast_cycles - fast_before, fast_first, fast_last));
    if (failures == errors_before)
      $display("PASS BIAS_WAIT 24576 after reset, fast high for the first 2048 of its 24577 cycles");

    // Then band search, loop closed, LMS, locked
    errors_before = failures;
    fast_before = fast_cycles;
    wait_state(SEARCH, 20, cycles);
    if (preset !== 1'b1)
      fail("preset off during the search");
    wait_state(CLOSED, 2100, cycles);
    expected_band = nearest_band(ratio);
    if (band !== 5'(expected_band))
      fail($sformatf("band %0d after the search at 4.8 GHz, expected %0d", band, expected_band));
    read_register(8'h03, data);
    if (data[12:8] !== 5'(expected_band))
      fail($sformatf("BAND reads found band %0d", data[12:8]));
    read_register(8'h07, data);
    if (data[2] !== 1'b0)
      fail("search_fail at 4.8 GHz");
    @(negedge clk_ref);
    if (preset !== 1'b0)
      fail("preset still on with the loop closed");
    wait_state(LMS, 200, cycles);
    if (locked !== 1'b1)
      fail("locked low in the LMS state");
    if (wide_cycles == 0)
      fail("wide never rose during the acquisition");
    wait_state(LOCKED, 4200, cycles);
    if (fast_cycles != fast_before)
      fail("fast high after the bias wait");
    if (failures == errors_before)
      $display("PASS start, bias wait, search to band %0d, lock, LMS and LOCKED", band);

    // Read the monitor after a whole window
    errors_before = failures;
    repeat (2100) @(negedge clk_ref);
    read_register(8'h08, data);
    if (data < 16'd2457 || data > 16'd2459)
      fail($sformatf("MONITOR_COUNT %0d at 4.8 GHz", data));
    read_register(8'h09, data);
    if (data !== 16'd0)
      fail($sformatf("MONITOR_FLD %0d while locked", data));
    read_register(8'h07, data);
    if (data !== {8'd0, LOCKED, 5'b00001})
      fail($sformatf("STATUS 0x%04h while locked", data));
    if (failures == errors_before)
      $display("PASS monitor counts 2458 at 4.8 GHz with no fld, STATUS reads locked");

    // Hop inside the band's reach: no search, G rescaled, lock kept
    errors_before = failures;
    locked_band = band;
    read_register(8'h06, gain_before);
    set_channel(4.75e9 / F_REF);
    hold_state(LOCKED, 400, "hop inside the band");
    if (locked !== 1'b1)
      fail("lock lost on a hop inside the band");
    if (band !== 5'(locked_band))
      fail("band changed on a hop inside the band");
    read_register(8'h06, gain_after);
    expected_gain = longint'(gain_before) * (19 * 65536 + 13107) / (int'(ratio * 65536.0));
    if (longint'(gain_after) < expected_gain - 32 || longint'(gain_after) > expected_gain + 32)
      fail($sformatf("G %0d after the hop, expected about %0d", gain_after, expected_gain));
    read_register(8'h07, data);
    if (data[1] !== 1'b0)
      fail("loss_of_lock set by a hop inside the band");
    if (failures == errors_before)
      $display("PASS hop to 4.75 GHz keeps the band and the lock, G %0d to %0d", gain_before,
               gain_after);

    // Hop beyond the band's reach: search again
    errors_before = failures;
    set_channel(3.6e9 / F_REF);
    wait_state(SEARCH, 3, cycles);
    wait_state(CLOSED, 2100, cycles);
    if (band !== 5'(nearest_band(ratio)))
      fail($sformatf("band %0d after the search at 3.6 GHz, expected %0d", band, nearest_band(ratio)));
    wait_state(LMS, 200, cycles);
    if (failures == errors_before)
      $display("PASS hop to 3.6 GHz searches again and finds band %0d", band);

    // Lose lock: back to the closed loop with the band kept, loss of lock held
    errors_before = failures;
    locked_band = band;
    fld_forced = 1'b1;
    wait_state(CLOSED, 20, cycles);
    fld_forced = 1'b0;
    if (preset !== 1'b0 || band !== 5'(locked_band))
      fail("loss of lock changed the preset or the band");
    read_register(8'h07, data);
    if (data[1] !== 1'b1)
      fail("loss_of_lock not set");
    wait_state(LMS, 200, cycles);
    write_register(8'h07, 16'h0002);
    read_register(8'h07, data);
    if (data[1] !== 1'b0)
      fail("loss_of_lock not cleared by writing 1");
    if (failures == errors_before)
      $display("PASS loss of lock returns to the closed loop with band %0d kept", band);

    // Count a stalled divider as lost lock
    errors_before = failures;
    div_stopped = 1'b1;
    wait_state(CLOSED, 20, cycles);
    if (wide !== 1'b1)
      fail("wide low with the divider stalled");
    hold_state(CLOSED, 200, "divider stalled");
    div_stopped = 1'b0;
    wait_state(LMS, 200, cycles);
    wait_state(LOCKED, 4200, cycles);
    if (failures == errors_before)
      $display("PASS stalled divider drops the lock, which returns when it runs");

    // Fail the monitor count: search again
    errors_before = failures;
    ring_error = 0.01;
    wait_state(SEARCH, 1100, cycles);
    ring_error = 0.0;
    read_register(8'h07, data);
    if (data[4] !== 1'b1)
      fail("monitor_fail not set after a count 1 % off");
    wait_state(LOCKED, 7000, cycles);
    if (failures == errors_before)
      $display("PASS a monitor count 1 %% off starts a new search and the loop locks again");

    // Ring fast while the search counts and slower once the loop closes: search again after 4,096 cycles
    errors_before = failures;
    write_register(8'h0a, 16'd300);
    ring_shift = 0.06;
    fast_before = fast_cycles;
    write_register(8'h00, 16'h220f);
    wait_state(SEARCH, 400, cycles);
    if (fast_cycles - fast_before != 301)
      fail($sformatf("fast high in %0d cycles of a 301-cycle bias wait", fast_cycles - fast_before));
    wait_state(CLOSED, 2100, cycles);
    ring_shift = 0.0;
    first_band = band;
    if (first_band == nearest_band(ratio))
      fail($sformatf("band %0d found with the ring 6 %% fast, the band nearest 3.6 GHz", first_band));
    searches_before = searches;
    wait_state(SEARCH, 4200, cycles);
    if (cycles != 4096)
      fail($sformatf("new search %0d cycles after the loop closed, expected 4096", cycles));
    read_register(8'h06, gain_closed);
    wait_state(CLOSED, 2100, cycles);
    read_register(8'h06, gain_searched);
    if (gain_searched !== gain_closed)
      fail($sformatf("G %0d before the new search and %0d after it", gain_closed, gain_searched));
    if (band !== 5'(nearest_band(ratio)))
      fail($sformatf("band %0d after the new search, expected %0d", band, nearest_band(ratio)));
    wait_state(LMS, 200, cycles);
    wait_state(LOCKED, 4200, cycles);
    read_register(8'h07, data);
    if (data[8] !== 1'b0 || data[2] !== 1'b0)
      fail($sformatf("STATUS 0x%04h after the new search", data));
    if (searches - searches_before != 1)
      fail($sformatf("%0d searches after the first", searches - searches_before));
    if (failures == errors_before)
      $display("PASS band %0d found with the ring 6 %% fast, no lock, a new search 4096 cycles later finds band %0d, G %0d kept",
               first_band, band, gain_searched);

    // Lock late but inside 4,096 cycles: no new search
    errors_before = failures;
    acquire_cycles = 3900;
    write_register(8'h00, 16'h220f);
    wait_state(SEARCH, 400, cycles);
    wait_state(CLOSED, 2100, cycles);
    searches_before = searches;
    wait_state(LMS, 4096, cycles);
    if (searches != searches_before)
      fail("new search although the loop locked inside 4096 cycles");
    if (failures == errors_before)
      $display("PASS lock %0d cycles after the loop closed, without a new search", cycles);

    // Lock later than 4,096 cycles each time: three new searches, then lock_timeout with G adapting
    errors_before = failures;
    acquire_cycles = 4100;
    searches_before = searches;
    write_register(8'h00, 16'h220f);
    wait_state(SEARCH, 400, cycles);
    for (int attempt = 0; attempt < 4; attempt++) begin
      wait_state(CLOSED, 2100, cycles);
      read_register(8'h07, data);
      if (data[8] !== 1'b0)
        fail($sformatf("lock_timeout set at closure %0d", attempt + 1));
      if (attempt < 3)
        wait_state(SEARCH, 4200, cycles);
    end
    repeat (4100) @(negedge clk_ref);
    read_register(8'h07, data);
    if (data[8] !== 1'b1 || state() !== CLOSED)
      fail($sformatf("STATUS 0x%04h after the fourth closure without lock", data));
    read_register(8'h06, gain_closed);
    wait_state(LMS, 200, cycles);
    read_register(8'h07, data);
    if (data[8] !== 1'b0)
      fail("lock_timeout still set in LMS");
    if (searches - searches_before != 4)
      fail($sformatf("%0d searches from one start, expected 4", searches - searches_before));
    if (gain_closed === gain_searched)
      fail("G did not adapt while the loop stayed closed without lock");
    acquire_cycles = 40;
    if (failures == errors_before)
      $display("PASS lock 4100 cycles after each closure: 4 searches, lock_timeout, then LMS");

    // Lose lock for good: a new search 4,096 cycles after the loop returns to closed
    errors_before = failures;
    wait_state(LOCKED, 4200, cycles);
    fld_forced = 1'b1;
    wait_state(CLOSED, 20, cycles);
    wait_state(SEARCH, 4200, cycles);
    if (cycles != 4096)
      fail($sformatf("new search %0d cycles after the lock was lost, expected 4096", cycles));
    fld_forced = 1'b0;
    wait_state(LOCKED, 7000, cycles);
    if (failures == errors_before)
      $display("PASS lock lost for good: a new search 4096 cycles later, and the loop locks again");

    // Target beyond every band: search_fail, no new search
    errors_before = failures;
    set_channel(27.0);
    wait_state(SEARCH, 3, cycles);
    wait_state(CLOSED, 2100, cycles);
    searches_before = searches;
    hold_state(CLOSED, 5000, "target beyond every band");
    read_register(8'h07, data);
    if (data[2] !== 1'b1 || data[8] !== 1'b0 || searches != searches_before)
      fail($sformatf("STATUS 0x%04h and %0d new searches with the target beyond every band", data,
                     searches - searches_before));
    set_channel(14.4);
    wait_state(SEARCH, 3, cycles);
    wait_state(LOCKED, 7000, cycles);
    if (failures == errors_before)
      $display("PASS search_fail at 6.75 GHz keeps the loop closed without a new search");

    // Force the neighbour of the band found and skip the search
    errors_before = failures;
    write_register(8'h03, 16'd13);
    write_register(8'h00, 16'h221f);
    wait_state(BIAS, 3, cycles);
    wait_state(CLOSED, 400, cycles);
    if (band !== 5'd13)
      fail($sformatf("band %0d with band 13 forced", band));
    wait_state(LMS, 200, cycles);
    if (failures == errors_before)
      $display("PASS forced band 13 skips the search");

    // Preset mode: forced band, G preset, no LMS on a fractional channel
    errors_before = failures;
    write_register(8'h06, 16'd20000);
    write_register(8'h00, 16'h222b);
    wait_state(BIAS, 3, cycles);
    wait_state(CLOSED, 400, cycles);
    wait_state(LOCKED, 200, cycles);
    read_register(8'h06, data);
    if (data !== 16'd20000)
      fail($sformatf("G %0d in preset mode, expected 20000", data));
    if (band !== 5'd13)
      fail($sformatf("band %0d in preset mode", band));
    if (failures == errors_before)
      $display("PASS preset mode locks with the forced band and G preset, without LMS");

    // Integer channel: LMS through the accumulator's dither pairs, none in LOCKED
    errors_before = failures;
    write_register(8'h00, 16'h2209);
    set_channel(15.0);
    write_register(8'h00, 16'h220b);
    wait_state(SEARCH, 400, cycles);
    wait_state(CLOSED, 2100, cycles);
    wait_state(LMS, 200, cycles);
    read_register(8'h06, data);
    begin
      int shorter;
      int longer;
      int other;
      logic [15:0] gain_at_lms;
      gain_at_lms = data;
      shorter = 0;
      longer = 0;
      other = 0;
      repeat (512) begin
        @(posedge div);
        shorter += p == 5'd14;
        longer += p == 5'd16;
        other += p != 5'd14 && p != 5'd15 && p != 5'd16;
      end
      if (shorter < 30 || shorter > 34 || longer != shorter || other != 0)
        fail($sformatf("%0d ratios of 14, %0d of 16 and %0d others in 512 LMS cycles at N 15", shorter, longer,
                       other));
      read_register(8'h06, data);
      if (data === gain_at_lms)
        fail("G did not move in the LMS state on an integer channel");
      wait_state(LOCKED, 4096, cycles);
      // Let a pair begun in the LMS state end
      repeat (4) @(posedge div);
      shorter = 0;
      repeat (512) begin
        @(posedge div);
        shorter += p != 5'd15;
      end
      if (shorter != 0)
        fail($sformatf("%0d ratios other than 15 in 512 LOCKED cycles at N 15", shorter));
    end
    if (failures == errors_before)
      $display("PASS integer channel 3.75 GHz calibrates G with dither pairs in the LMS state, none in LOCKED");

    // Disable: back to reset with the preset on
    errors_before = failures;
    write_register(8'h00, 16'h220c);
    wait_state(RESET, 3, cycles);
    repeat (2) @(negedge clk_ref);
    if (preset !== 1'b1 || locked !== 1'b0 || wide !== 1'b0)
      fail("disable left the loop closed");
    if (failures == errors_before)
      $display("PASS disable returns to reset with the preset on");

    $display("tb_gladyn_ctrl: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_gladyn_ctrl failed");
    $finish;
  end

endmodule
