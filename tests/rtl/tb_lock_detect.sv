// Lock detector testbench
`timescale 1ps/1ps

module tb_lock_detect;

  localparam int REF_PERIOD = 4000;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic div = 1'b0;
  logic fld = 1'b0;
  logic enable = 1'b0;
  logic channel_write = 1'b0;
  wire  stalled;
  wire  fld_high;
  wire  locked;
  wire  lost;
  wire  blanking;

  logic div_running = 1'b1;
  int   fld_every = 0;
  logic fld_always = 1'b0;
  int   cycle = 0;
  int   lost_pulses = 0;
  int   failures = 0;

  lock_detect dut (
    .clk_ref       (clk_ref),
    .rst_n         (rst_n),
    .div           (div),
    .div_rst_n     (rst_n),
    .fld           (fld),
    .enable        (enable),
    .channel_write (channel_write),
    .stalled       (stalled),
    .fld_high      (fld_high),
    .locked        (locked),
    .lost          (lost),
    .blanking      (blanking)
  );

  always #(REF_PERIOD / 2) clk_ref = !clk_ref;

  // Drive div 300 ps after each reference edge and fld from 1.5 ns
  always @(posedge clk_ref) begin
    cycle++;
    fork
      if (div_running) begin
        #300 div = 1'b1;
        #1000 div = 1'b0;
      end
      begin
        #1500 fld = fld_always || (fld_every > 0 && cycle % fld_every == 0);
      end
    join_none
  end

  always @(posedge clk_ref)
    if (lost === 1'b1)
      lost_pulses++;

  task automatic fail(input string what);
    $display("FAIL %s at cycle %0d", what, cycle);
    failures++;
  endtask

  // Wait for locked to reach a level and return the cycles taken
  task automatic wait_locked(input logic level, input int limit, output int cycles);
    cycles = 0;
    while (locked !== level && cycles < limit) begin
      @(posedge clk_ref);
      #1;
      cycles++;
    end
  endtask

  // Check that locked keeps one level for some cycles
  task automatic hold_locked(input logic level, input int length, input string name);
    repeat (length) begin
      @(posedge clk_ref);
      #1;
      if (locked !== level) begin
        fail($sformatf("%s: locked=%b", name, locked));
        return;
      end
    end
  endtask

  // Write the channel once
  task automatic write_channel();
    @(negedge clk_ref);
    channel_write = 1'b1;
    @(negedge clk_ref);
    channel_write = 1'b0;
  endtask

  initial begin
    int cycles;
    int lost_before;
    int errors_before;

    $display("tb_lock_detect: starting");
    repeat (4) @(posedge clk_ref);
    #1000 rst_n = 1'b1;

    // Stay unlocked while disabled
    errors_before = failures;
    hold_locked(1'b0, 100, "disabled");
    if (failures == errors_before)
      $display("PASS no lock while disabled");

    // Lock after 64 cycles with fld low
    errors_before = failures;
    @(negedge clk_ref);
    enable = 1'b1;
    wait_locked(1'b1, 200, cycles);
    if (cycles < 64 || cycles > 66)
      fail($sformatf("locked after %0d cycles, expected 64 to 66", cycles));
    if (failures == errors_before)
      $display("PASS locked after %0d cycles with fld low", cycles);

    // Keep lock with fld high in 7 of 64 cycles
    errors_before = failures;
    fld_every = 10;
    hold_locked(1'b1, 400, "fld high every 10 cycles");
    if (lost_pulses != 0)
      fail("loss of lock with 7 of 64 cycles");
    if (failures == errors_before)
      $display("PASS lock kept with fld high in 7 of 64 cycles");

    // Lose lock with fld high in 8 of 64 cycles
    errors_before = failures;
    fld_every = 8;
    wait_locked(1'b0, 200, cycles);
    if (locked !== 1'b0)
      fail("lock kept with 8 of 64 cycles");
    repeat (4) @(posedge clk_ref);
    if (lost_pulses != 1)
      fail($sformatf("%0d loss pulses, expected 1", lost_pulses));
    if (failures == errors_before)
      $display("PASS lock lost %0d cycles after fld rose in 8 of 64 cycles", cycles);

    // Lock again, counting from the last of the pattern's fld cycles
    errors_before = failures;
    fld_every = 0;
    wait_locked(1'b1, 200, cycles);
    if (cycles < 56 || cycles > 66)
      fail($sformatf("locked again after %0d cycles, expected 56 to 66", cycles));
    if (failures == errors_before)
      $display("PASS locked again after %0d cycles", cycles);

    // Ignore a 150-cycle burst after a channel write
    errors_before = failures;
    lost_before = lost_pulses;
    write_channel();
    if (blanking !== 1'b1)
      fail("no blanking after a channel write");
    fld_always = 1'b1;
    hold_locked(1'b1, 150, "burst after a channel write");
    fld_always = 1'b0;
    hold_locked(1'b1, 300, "after the burst");
    if (lost_pulses != lost_before)
      fail("loss of lock during the blanking");
    if (blanking !== 1'b0)
      fail("blanking still set 450 cycles after the write");
    if (failures == errors_before)
      $display("PASS lock kept through a 150-cycle fld burst after a channel write");

    // Judge again when the blanking ends
    errors_before = failures;
    write_channel();
    fld_always = 1'b1;
    wait_locked(1'b0, 400, cycles);
    if (cycles < 246 || cycles > 252)
      fail($sformatf("lock lost %0d cycles after the channel write, expected about 250", cycles));
    fld_always = 1'b0;
    if (failures == errors_before)
      $display("PASS lock lost %0d cycles after a channel write with fld held high", cycles + 1);

    // Lose lock quickly without a channel write
    errors_before = failures;
    wait_locked(1'b1, 200, cycles);
    fld_always = 1'b1;
    wait_locked(1'b0, 200, cycles);
    if (cycles < 8 || cycles > 10)
      fail($sformatf("lock lost %0d cycles after fld rose, expected 8 to 10", cycles));
    fld_always = 1'b0;
    if (failures == errors_before)
      $display("PASS lock lost %0d cycles after fld stayed high", cycles);

    // Count a stalled divider as fld high
    errors_before = failures;
    wait_locked(1'b1, 200, cycles);
    div_running = 1'b0;
    wait_locked(1'b0, 200, cycles);
    if (cycles < 9 || cycles > 13)
      fail($sformatf("lock lost %0d cycles after div stopped, expected 9 to 13", cycles));
    if (stalled !== 1'b1 || fld_high !== 1'b1)
      fail($sformatf("stalled=%b fld_high=%b with div stopped", stalled, fld_high));
    hold_locked(1'b0, 200, "div stopped");
    div_running = 1'b1;
    wait_locked(1'b1, 200, cycles);
    if (locked !== 1'b1)
      fail("no lock after div restarted");
    if (failures == errors_before)
      $display("PASS stalled divider reads as fld high, lock lost and regained after restart");

    // Drop lock when disabled
    errors_before = failures;
    @(negedge clk_ref);
    enable = 1'b0;
    @(posedge clk_ref);
    #1;
    if (locked !== 1'b0)
      fail("locked still set after disable");
    if (failures == errors_before)
      $display("PASS disable clears locked");

    $display("tb_lock_detect: failures=%0d", failures);
    if (failures != 0)
      $fatal(1, "tb_lock_detect failed");
    $finish;
  end

endmodule
