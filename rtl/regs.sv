// Register block
`timescale 1ps/1ps

module regs #(
  parameter int N_INT_RESET    = 19,
  parameter int FRACTION_RESET = 13107,
  parameter int GAIN_RESET     = 19232
) (
  input  wire         clk_ref,
  input  wire         rst_n,
  input  wire  [7:0]  addr,
  input  wire  [15:0] wdata,
  input  wire         write,
  output logic [15:0] rdata,

  output logic        enable,
  output logic        start,
  output logic        dapd_en,
  output logic        lms_en,
  output logic        force_band,
  output logic        preset_mode,
  output logic [6:0]  fld_hold,
  output logic [4:0]  n_int,
  output logic [15:0] fraction,
  output logic        channel_write,
  output logic [4:0]  forced_band,
  output logic [15:0] gain_preset,
  output logic        gain_write,
  output logic [15:0] bias_wait,
  input  wire  [4:0]  band,
  output logic [3:0]  ip,

  input  wire  [4:0]  found_band,
  input  wire  [12:0] count_low,
  input  wire  [12:0] count_high,
  input  wire  [15:0] gain,
  input  wire         locked,
  input  wire         lost,
  input  wire         search_fail,
  input  wire         cal_fail,
  input  wire         monitor_fail,
  input  wire  [2:0]  state,
  input  wire  [12:0] monitor_count,
  input  wire  [10:0] monitor_fld
);

  // Addresses
  localparam logic [7:0] CTRL            = 8'h00;
  localparam logic [7:0] CHANNEL_INT     = 8'h01;
  localparam logic [7:0] CHANNEL_FRAC    = 8'h02;
  localparam logic [7:0] BAND            = 8'h03;
  localparam logic [7:0] BAND_COUNT_LOW  = 8'h04;
  localparam logic [7:0] BAND_COUNT_HIGH = 8'h05;
  localparam logic [7:0] DTC_GAIN        = 8'h06;
  localparam logic [7:0] STATUS          = 8'h07;
  localparam logic [7:0] MONITOR_COUNT   = 8'h08;
  localparam logic [7:0] MONITOR_FLD     = 8'h09;
  localparam logic [7:0] BIAS_WAIT       = 8'h0A;
  localparam logic [4:0] IP_TABLE        = 5'b00010;

  // Pump current code of each band after reset, one hex digit a band
  localparam logic [127:0] IP_TABLE_RESET = {
    32'h9999_9999,   // bands 31 to 24
    32'h9999_9999,   // bands 23 to 16
    32'h9999_9999,   // bands 15 to 8
    32'h9999_9999    // bands 7 to 0
  };

  localparam logic [15:0] BIAS_WAIT_RESET = 16'd8192;
  localparam logic [6:0]  FLD_HOLD_RESET  = 7'd34;
  localparam logic [4:0]  BAND_RESET      = 5'd16;

  logic [4:0]   n_int_shadow;
  logic         loss_of_lock;
  logic [127:0] ip_table;
  logic [15:0]  ip_word;
  logic         ip_address;

  // Write the registers
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      start         <= 1'b0;
      dapd_en       <= 1'b1;
      lms_en        <= 1'b1;
      force_band    <= 1'b0;
      preset_mode   <= 1'b0;
      fld_hold      <= FLD_HOLD_RESET;
      n_int_shadow  <= N_INT_RESET[4:0];
      n_int         <= N_INT_RESET[4:0];
      fraction      <= FRACTION_RESET[15:0];
      channel_write <= 1'b0;
      forced_band   <= BAND_RESET;
      gain_preset   <= GAIN_RESET[15:0];
      gain_write    <= 1'b0;
      bias_wait     <= BIAS_WAIT_RESET;
      ip_table      <= IP_TABLE_RESET;
    end else begin
      start         <= 1'b0;
      channel_write <= 1'b0;
      gain_write    <= 1'b0;
      if (write) begin
        case (addr)
          CTRL: begin
            enable      <= wdata[0];
            start       <= wdata[1];
            dapd_en     <= wdata[2];
            lms_en      <= wdata[3];
            force_band  <= wdata[4];
            preset_mode <= wdata[5];
            fld_hold    <= wdata[14:8];
          end
          CHANNEL_INT:
            n_int_shadow <= wdata[4:0];
          CHANNEL_FRAC: begin
            n_int         <= n_int_shadow;
            fraction      <= wdata;
            channel_write <= 1'b1;
          end
          BAND:
            forced_band <= wdata[4:0];
          DTC_GAIN: begin
            gain_preset <= wdata;
            gain_write  <= 1'b1;
          end
          BIAS_WAIT:
            bias_wait <= wdata;
          default:
            if (ip_address)
              ip_table[16 * addr[2:0] +: 16] <= wdata;
        endcase
      end
    end
  end

  // Hold loss of lock until written with 1
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      loss_of_lock <= 1'b0;
    else if (lost)
      loss_of_lock <= 1'b1;
    else if (write && addr == STATUS && wdata[1])
      loss_of_lock <= 1'b0;
  end

  // Look up the pump current of the band in use
  assign ip = ip_table[4 * band +: 4];

  // Read back
  assign ip_address = addr[7:3] == IP_TABLE;
  assign ip_word    = ip_table[16 * addr[2:0] +: 16];

  always_comb begin
    case (addr)
      CTRL:            rdata = {1'b0, fld_hold, 2'b00, preset_mode, force_band, lms_en, dapd_en, 1'b0, enable};
      CHANNEL_INT:     rdata = {11'd0, n_int_shadow};
      CHANNEL_FRAC:    rdata = fraction;
      BAND:            rdata = {3'd0, found_band, 3'd0, forced_band};
      BAND_COUNT_LOW:  rdata = {3'd0, count_low};
      BAND_COUNT_HIGH: rdata = {3'd0, count_high};
      DTC_GAIN:        rdata = gain;
      STATUS:          rdata = {8'd0, state, monitor_fail, cal_fail, search_fail, loss_of_lock, locked};
      MONITOR_COUNT:   rdata = {3'd0, monitor_count};
      MONITOR_FLD:     rdata = {5'd0, monitor_fld};
      BIAS_WAIT:       rdata = bias_wait;
      default:         rdata = ip_address ? ip_word : 16'd0;
    endcase
  end

endmodule
