// GLADYN logic top
`timescale 1ps/1ps

module gladyn_ctrl (
  input  wire        clk_ref,
  input  wire        rst_n,
  input  wire        div,
  input  wire        presc,
  input  wire        fld,
  input  wire        early,
  input  wire [7:0]  reg_addr,
  input  wire [15:0] reg_wdata,
  input  wire        reg_write,
  output wire [15:0] reg_rdata,
  output wire [4:0]  p,
  output wire [9:0]  code,
  output wire        wide,
  output wire        wideb,
  output wire  [3:0] ip,
  output logic [4:0] band,
  output logic       preset,
  output logic [1:0] preset_sel,
  output logic       fast,
  output wire        locked,
  output wire  [3:0] trim
);

  localparam int N_INT_RESET    = 19;
  localparam int FRACTION_RESET = 13107;
  localparam int GAIN_RESET     = 19232;
  localparam int TRIM_RESET     = 4;
  localparam logic [2:0] STATE_LMS    = 3'd4;
  localparam logic [2:0] STATE_LOCKED = 3'd5;

  logic [1:0]  ref_reset_sync;
  logic [1:0]  div_reset_sync;
  logic [1:0]  presc_reset_sync;
  wire         ref_rst_n   = ref_reset_sync[1];
  wire         div_rst_n   = div_reset_sync[1];
  wire         presc_rst_n = presc_reset_sync[1];

  wire         enable;
  wire         start;
  wire         dapd_en;
  wire         lms_en;
  wire         force_band;
  wire         preset_mode;
  wire  [6:0]  fld_hold_cycles;
  wire  [4:0]  n_int;
  wire  [15:0] fraction;
  wire         channel_write;
  wire  [4:0]  forced_band;
  wire  [15:0] gain_preset;
  wire         gain_write;
  wire  [15:0] bias_wait;
  wire         trim_en;
  wire  [3:0]  trim_preset;
  wire         trim_write;
  wire         trim_enable;
  wire         trim_hold;

  wire  [2:0]  state;
  wire         search_start;
  wire         gain_load;
  wire         closed;
  wire         adapt;
  wire         dither;
  wire         monitor_enable;
  wire         sequence_preset;
  wire         sequence_fast;
  wire         lock_timeout;

  wire  [12:0] target;
  wire  [4:0]  search_band;
  wire  [1:0]  search_preset_sel;
  wire         search_busy;
  wire         search_done;
  wire  [4:0]  found_band;
  wire  [12:0] count_low;
  wire  [12:0] count_high;
  wire         search_fail;
  wire         reach_valid;

  wire  [16:0] residue;
  wire  [15:0] gain;
  wire         cal_fail;

  wire         stalled;
  wire         fld_high;
  wire         lost;
  wire         blanking;

  wire  [12:0] presc_count;
  wire  [12:0] monitor_count;
  wire  [10:0] monitor_fld;
  wire         monitor_fail;
  wire         monitor_fail_event;

  logic [4:0]  n_int_div;
  logic [15:0] fraction_div;
  logic        clear_div;
  logic        dither_div;
  logic [4:0]  band_next;

  // Release each domain's reset on its own clock
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      ref_reset_sync <= '0;
    else
      ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n)
      div_reset_sync <= '0;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};

  always_ff @(posedge presc or negedge rst_n)
    if (!rst_n)
      presc_reset_sync <= '0;
    else
      presc_reset_sync <= {presc_reset_sync[0], 1'b1};

  regs #(
    .N_INT_RESET    (N_INT_RESET),
    .FRACTION_RESET (FRACTION_RESET),
    .GAIN_RESET     (GAIN_RESET),
    .TRIM_RESET     (TRIM_RESET)
  ) regs (
    .clk_ref       (clk_ref),
    .rst_n         (ref_rst_n),
    .addr          (reg_addr),
    .wdata         (reg_wdata),
    .write         (reg_write),
    .rdata         (reg_rdata),
    .enable        (enable),
    .start         (start),
    .dapd_en       (dapd_en),
    .lms_en        (lms_en),
    .force_band    (force_band),
    .preset_mode   (preset_mode),
    .trim_en       (trim_en),
    .fld_hold      (fld_hold_cycles),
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

  // Form the target count of a 256-cycle window, 32 N
  assign target = {3'd0, n_int, fraction[15:11]};

  sequencer sequencer (
    .clk_ref        (clk_ref),
    .rst_n          (ref_rst_n),
    .enable         (enable),
    .start          (start),
    .force_band     (force_band),
    .preset_mode    (preset_mode),
    .lms_en         (lms_en),
    .fractional     (fraction != 16'd0),
    .bias_wait      (bias_wait),
    .channel_write  (channel_write),
    .target         (target),
    .count_low      (count_low),
    .count_high     (count_high),
    .reach_valid    (reach_valid),
    .search_done    (search_done),
    .search_fail    (search_fail),
    .locked         (locked),
    .monitor_fail   (monitor_fail_event),
    .state          (state),
    .search_start   (search_start),
    .gain_load      (gain_load),
    .closed         (closed),
    .adapt          (adapt),
    .dither         (dither),
    .monitor_enable (monitor_enable),
    .preset         (sequence_preset),
    .fast           (sequence_fast),
    .lock_timeout   (lock_timeout)
  );

  band_search band_search (
    .clk_ref     (clk_ref),
    .rst_n       (ref_rst_n),
    .start       (search_start),
    .target      (target),
    .count       (presc_count),
    .band        (search_band),
    .preset_sel  (search_preset_sel),
    .busy        (search_busy),
    .done        (search_done),
    .found       (found_band),
    .count_low   (count_low),
    .count_high  (count_high),
    .fail        (search_fail),
    .reach_valid (reach_valid)
  );

  // Move the channel and the accumulator's controls to it on the falling edge
  // The divider edges sit near the rising reference edge in lock, so a channel
  // write on the rising edge would change n_int and fraction as div samples them.
  // On an integer channel the residue is held at zero while the loop is open, so
  // the loop closes on it and the dither pairs can start whatever ran before.
  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      n_int_div    <= N_INT_RESET[4:0];
      fraction_div <= FRACTION_RESET[15:0];
      clear_div    <= 1'b0;
      dither_div   <= 1'b0;
    end else begin
      n_int_div    <= n_int;
      fraction_div <= fraction;
      clear_div    <= sequence_preset && fraction == 16'd0;
      dither_div   <= dither;
    end

  accumulator accumulator (
    .div           (div),
    .rst_n         (div_rst_n),
    .n_int         (n_int_div),
    .fraction      (fraction_div),
    .residue_start (16'd0),
    .clear         (clear_div),
    .dither        (dither_div),
    .p             (p),
    .residue       (residue)
  );

  dtc_lms #(
    .GAIN_RESET     (GAIN_RESET),
    .N_INT_RESET    (N_INT_RESET),
    .FRACTION_RESET (FRACTION_RESET)
  ) dtc_lms (
    .clk_ref       (clk_ref),
    .rst_n         (ref_rst_n),
    .residue_msb   (residue[16] || residue[15]),
    .dither_cycle  (residue[16]),
    .early         (early),
    .adapt         (adapt && !blanking),
    .n_int         (n_int),
    .fraction      (fraction),
    .channel_write (channel_write),
    .gain_preset   (gain_preset),
    .gain_load     (gain_load || gain_write),
    .clear         (start),
    .gain          (gain),
    .cal_fail      (cal_fail)
  );

  dtc_code dtc_code (
    .clk_ref (clk_ref),
    .rst_n   (ref_rst_n),
    .residue (residue),
    .gain    (gain),
    .code    (code)
  );

  lock_detect lock_detect (
    .clk_ref       (clk_ref),
    .rst_n         (ref_rst_n),
    .div           (div),
    .div_rst_n     (div_rst_n),
    .fld           (fld),
    .enable        (closed),
    .channel_write (channel_write),
    .stalled       (stalled),
    .fld_high      (fld_high),
    .locked        (locked),
    .lost          (lost),
    .blanking      (blanking)
  );

  fld_hold fld_hold (
    .clk_ref (clk_ref),
    .rst_n   (ref_rst_n),
    .fld     (fld || stalled),
    .dapd_en (dapd_en && closed),
    .hold    (fld_hold_cycles),
    .wide    (wide),
    .wideb   (wideb)
  );

  monitor monitor (
    .clk_ref      (clk_ref),
    .rst_n        (ref_rst_n),
    .presc        (presc),
    .presc_rst_n  (presc_rst_n),
    .enable       (monitor_enable && !blanking),
    .n_int        (n_int),
    .fraction     (fraction),
    .fld_high     (fld_high),
    .presc_count  (presc_count),
    .window_count (monitor_count),
    .fld_count    (monitor_fld),
    .fail         (monitor_fail),
    .fail_event   (monitor_fail_event)
  );

  // Trim the bang-bang flop in lock, outside the channel blanking
  assign trim_enable = trim_en && locked && !blanking &&
                       (state == STATE_LMS || state == STATE_LOCKED);

  // Hold the trim within 1/128 of an integer ratio
  // There the residue's sawtooth spans many windows, and a trim that centres early over a window
  // places the threshold between its two halves, where both raise G.
  assign trim_hold = fraction[15:9] == 7'h00 || fraction[15:9] == 7'h7f;

  bbpd_trim #(
    .TRIM_RESET (TRIM_RESET)
  ) bbpd_trim (
    .clk_ref     (clk_ref),
    .rst_n       (ref_rst_n),
    .early       (early),
    .enable      (trim_enable),
    .hold        (trim_hold),
    .trim_preset (trim_preset),
    .trim_write  (trim_write),
    .trim        (trim)
  );

  // Choose the band: the search's trial, the forced band or the band found
  always_comb begin
    if (search_busy)
      band_next = search_band;
    else if (force_band || preset_mode)
      band_next = forced_band;
    else
      band_next = found_band;
  end

  // Register the analog controls
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band       <= 5'd16;
      preset     <= 1'b1;
      preset_sel <= 2'b01;
      fast       <= 1'b0;
    end else begin
      band       <= band_next;
      preset     <= sequence_preset;
      preset_sel <= search_busy ? search_preset_sel : 2'b01;
      fast       <= sequence_fast;
    end

endmodule
