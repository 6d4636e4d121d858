// Closed-loop logic for co-simulation
`timescale 1ps/1ps

module loop_logic #(
  parameter int N_INT         = 19,
  parameter int FRACTION      = 13107,
  parameter int GAIN          = 19232,
  parameter int DAPD_EN       = 1,
  parameter int RESIDUE_START = 13107,
  parameter int FLD_HOLD      = 52
) (
  input  wire [3:0]  in,
  output wire [16:0] out
);

  // Split the input vector
  // run drives the asynchronous resets directly, without a synchroniser, so
  // the deck must raise it away from the ref and div edges.
  wire clk_ref = in[0];
  wire div     = in[1];
  wire fld     = in[2];
  wire run     = in[3];

  wire [4:0]  p;
  wire [16:0] residue;
  wire [9:0]  code;
  wire        wide;
  wire        wideb;

  // Fix the configuration for synthesis
`ifdef SYNTHESIS
  wire [4:0]  n_int         = N_INT[4:0];
  wire [15:0] fraction      = FRACTION[15:0];
  wire [15:0] gain          = GAIN[15:0];
  wire        dapd_en       = DAPD_EN[0];
  wire [15:0] residue_start = RESIDUE_START[15:0];
  wire [6:0]  hold          = FLD_HOLD[6:0];
`else
  logic [4:0]  n_int;
  logic [15:0] fraction;
  logic [15:0] gain;
  logic        dapd_en;
  logic [15:0] residue_start;
  logic [6:0]  hold;
  int          hop_cycle;
  int          hop_n_int;
  int          hop_fraction;
  int          hop_gain;
  int          falling_edges;

  // Read the run's configuration from the simulator arguments
  initial begin
    int value;
    hop_cycle     = -1;
    falling_edges = 0;
    n_int         = N_INT[4:0];
    fraction      = FRACTION[15:0];
    gain          = GAIN[15:0];
    dapd_en       = DAPD_EN[0];
    residue_start = RESIDUE_START[15:0];
    hold          = FLD_HOLD[6:0];
    if ($value$plusargs("n_int=%d", value))
      n_int = value[4:0];
    if ($value$plusargs("fraction=%d", value))
      fraction = value[15:0];
    if ($value$plusargs("gain=%d", value))
      gain = value[15:0];
    if ($value$plusargs("dapd_en=%d", value))
      dapd_en = value[0];
    if ($value$plusargs("residue=%d", value))
      residue_start = value[15:0];
    if ($value$plusargs("fld_hold=%d", value))
      hold = value[6:0];
    if ($value$plusargs("hop_cycle=%d", hop_cycle)) begin
      hop_n_int    = n_int;
      hop_fraction = fraction;
      hop_gain     = gain;
      void'($value$plusargs("hop_n_int=%d", hop_n_int));
      void'($value$plusargs("hop_fraction=%d", hop_fraction));
      void'($value$plusargs("hop_gain=%d", hop_gain));
    end
    if (!$test$plusargs("quiet"))
      $display("loop_logic: n_int=%0d fraction=%0d gain=%0d dapd_en=%0d residue=%0d fld_hold=%0d",
               n_int, fraction, gain, dapd_en, residue_start, hold);
  end

  // Hop to a new channel on a falling reference edge, counted from run
  // The falling edge keeps the change 2 ns away from the divider edges,
  // like the DTC code's crossing.
  always @(negedge clk_ref or negedge run)
    if (!run)
      falling_edges <= 0;
    else begin
      if (falling_edges == hop_cycle) begin
        n_int    <= hop_n_int[4:0];
        fraction <= hop_fraction[15:0];
        gain     <= hop_gain[15:0];
        if (!$test$plusargs("quiet"))
          $display("loop_logic: hop at %0t ps to n_int=%0d fraction=%0d gain=%0d",
                   $time, hop_n_int, hop_fraction, hop_gain);
      end
      falling_edges <= falling_edges + 1;
    end
`endif

  accumulator accumulator (
    .div           (div),
    .rst_n         (run),
    .n_int         (n_int),
    .fraction      (fraction),
    .residue_start (residue_start),
    .clear         (1'b0),
    .dither        (1'b0),
    .p             (p),
    .residue       (residue)
  );

  dtc_code dtc_code (
    .clk_ref (clk_ref),
    .rst_n   (run),
    .residue (residue),
    .gain    (gain),
    .code    (code)
  );

  fld_hold fld_hold (
    .clk_ref (clk_ref),
    .rst_n   (run),
    .fld     (fld),
    .dapd_en (dapd_en),
    .hold    (hold),
    .wide    (wide),
    .wideb   (wideb)
  );

  assign out = {wideb, wide, code, p};

endmodule
