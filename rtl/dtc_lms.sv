// DTC gain calibration
`timescale 1ps/1ps

module dtc_lms #(
  parameter int GAIN_RESET     = 19232,
  parameter int N_INT_RESET    = 19,
  parameter int FRACTION_RESET = 13107,
  parameter int GEAR_TOP       = 10,
  parameter int GEAR_EVENTS    = 16
) (
  input  wire         clk_ref,
  input  wire         rst_n,
  input  wire         residue_msb,
  input  wire         dither_cycle,
  input  wire         early,
  input  wire         adapt,
  input  wire  [4:0]  n_int,
  input  wire  [15:0] fraction,
  input  wire         channel_write,
  input  wire  [15:0] gain_preset,
  input  wire         gain_load,
  input  wire         clear,
  output logic [15:0] gain,
  output logic        cal_fail
);

  localparam int MULTIPLY_STEPS = 16;
  localparam int DIVIDE_STEPS   = 37;
  localparam logic [5:0] LAST_MULTIPLY = 6'(MULTIPLY_STEPS - 1);
  localparam logic [5:0] LAST_STEP     = 6'(MULTIPLY_STEPS + DIVIDE_STEPS - 1);
  localparam int GEAR_COUNT_BITS = $clog2(GEAR_EVENTS);

  logic        upper_code;
  logic        upper_used;
  logic        early_q;
  logic        dither_code;
  logic        dither_used;
  logic [3:0]  gear;
  logic [GEAR_COUNT_BITS-1:0] gear_count;
  logic [15:0] step;
  logic        frozen;
  logic        stepping;
  logic        raise;
  logic        on_rail;
  logic [7:0]  rail_cycles;
  logic        busy;

  logic [20:0] ratio;
  logic [20:0] ratio_gain;
  logic [20:0] ratio_old;
  logic [20:0] ratio_new;
  logic [5:0]  rescale_step;
  logic [21:0] upper;
  logic [36:0] lower;
  logic [21:0] product_sum;
  logic [21:0] shifted;
  logic [22:0] difference;
  logic        quotient_bit;
  logic [36:0] quotient;
  logic [15:0] rescaled;

  assign ratio = {n_int, fraction};

  // Pair each early decision with the residue that set its code
  // The code loaded on one falling edge delays the next reference edge, and
  // the bang-bang flop's decision on that edge is read on the falling edge after.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      upper_code  <= 1'b0;
      upper_used  <= 1'b0;
      dither_code <= 1'b0;
      dither_used <= 1'b0;
      early_q     <= 1'b0;
    end else begin
      upper_code  <= !residue_msb;
      upper_used  <= upper_code;
      dither_code <= dither_cycle;
      dither_used <= dither_code;
      early_q     <= early;
    end
  end

  // Raise G when a late divider edge follows a long delay or an early one a short delay
  // On an integer channel only the edges of the accumulator's dither pairs carry the sign.
  assign raise    = (!early_q) == upper_used;
  assign frozen   = fraction == 16'd0 && !dither_used;
  assign step     = dither_used ? 16'd1 << gear : 16'd1;
  assign stepping = adapt && !frozen && !busy;
  assign on_rail  = gain[15:6] == 10'd0 || gain[15:6] == 10'd1023;

  // Multiply by the old ratio, one multiplier bit a step
  assign product_sum = upper + (lower[0] ? {1'b0, ratio_old} : 22'd0);

  // Divide by the new ratio, one quotient bit a step
  assign shifted      = {upper[20:0], lower[36]};
  assign difference   = {1'b0, shifted} - {2'b00, ratio_new};
  assign quotient_bit = !difference[22];
  assign quotient     = {lower[35:0], quotient_bit};
  assign rescaled     = (quotient[36:16] != '0) ? 16'hffff : quotient[15:0];

  // Update G
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gain         <= GAIN_RESET[15:0];
      ratio_gain   <= {N_INT_RESET[4:0], FRACTION_RESET[15:0]};
      ratio_old    <= '0;
      ratio_new    <= '0;
      busy         <= 1'b0;
      rescale_step <= '0;
      upper        <= '0;
      lower        <= '0;
    end else if (gain_load) begin
      gain       <= gain_preset;
      ratio_gain <= ratio;
      busy       <= 1'b0;
    end else if (channel_write) begin
      // Start the rescale from G in use, also when one is running
      ratio_old    <= ratio_gain;
      ratio_new    <= ratio;
      busy         <= 1'b1;
      rescale_step <= '0;
      upper        <= '0;
      lower        <= {21'd0, gain};
    end else if (busy) begin
      rescale_step <= rescale_step + 1'b1;
      if (rescale_step < LAST_MULTIPLY) begin
        upper <= {1'b0, product_sum[21:1]};
        lower <= {21'd0, product_sum[0], lower[15:1]};
      end else if (rescale_step == LAST_MULTIPLY) begin
        upper <= '0;
        lower <= {product_sum, lower[15:1]};
      end else begin
        upper <= quotient_bit ? difference[21:0] : shifted;
        lower <= quotient;
        if (rescale_step == LAST_STEP) begin
          gain       <= rescaled;
          ratio_gain <= ratio_new;
          busy       <= 1'b0;
        end
      end
    end else if (stepping) begin
      if (raise)
        gain <= (gain > 16'hffff - step) ? 16'hffff : gain + step;
      else
        gain <= (gain < step) ? 16'h0000 : gain - step;
    end
  end

  // Halve the dither pairs' step every GEAR_EVENTS of them, from 2^GEAR_TOP down to one LSB
  // A start can leave G half off its value at the corner, and a pair comes only every
  // DITHER_SPACING cycles, so the calibration begins with steps of several codes.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gear       <= 4'(GEAR_TOP);
      gear_count <= '0;
    end else if (gain_load) begin
      gear       <= 4'(GEAR_TOP);
      gear_count <= '0;
    end else if (stepping && dither_used && gear != 4'd0) begin
      gear_count <= gear_count + 1'b1;
      if (gear_count == '1)
        gear <= gear - 1'b1;
    end
  end

  // Flag G held at a rail
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rail_cycles <= '0;
      cal_fail    <= 1'b0;
    end else if (clear) begin
      rail_cycles <= '0;
      cal_fail    <= 1'b0;
    end else if (!on_rail) begin
      rail_cycles <= '0;
    end else if (stepping) begin
      if (rail_cycles == 8'd255)
        cal_fail <= 1'b1;
      else
        rail_cycles <= rail_cycles + 1'b1;
    end
  end

endmodule
