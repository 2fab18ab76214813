// Cold start of the logic around the block models, with one corner's figures as parameters.
`timescale 1ns / 1ps

module cold_start_tb #(
  parameter real VDD       = 1.8,
  parameter real FAST_GHZ  = 1.2,    // band 0 at vmid
  parameter real SLOW_GHZ  = 0.8,    // band 31 at vmid
  parameter real KVCO      = -0.6,   // GHz/V
  parameter real PUMP      = 1.0,    // pump current over its nominal
  parameter real MISMATCH  = 0.0,    // up over dn, less 1
  parameter real R1        = 6.5e3,
  parameter real C1        = 47.6e-12,
  parameter real C2        = 1.7e-12,
  parameter real FREE_GHZ  = 0.487,
  parameter int  FREE_CODE = 8,
  parameter real TRIM_STEP = 0.02,
  parameter real FMAX_GHZ  = 1.68,
  parameter int  LIMIT_US  = 60
);

  real vmid = VDD / 2.0;

  // CLOCK
  logic ref_clk = 1'b0;

  always #10 ref_clk = !ref_clk;

  // LOGIC
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       div_clk;
  logic       up;
  logic       dn;
  logic       bias_en, vco_en, ilfd_en, scl_en, out_en, cp_en, pfd_rst, preset, boost, mmd_run;
  logic [1:0] isel;
  logic [4:0] band;
  logic [3:0] trim;
  logic [2:0] p_next;
  logic       lock, loss_of_lock, cal_fail;
  logic [3:0] state;
  logic [1:0] attempts;

  hazel_logic u_logic (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .up            (up),
    .dn            (dn),
    .rst_n         (rst_n),
    .enable        (enable),
    .standby       (1'b0),
    .auto_relock   (1'b0),
    .spread_en     (1'b0),
    .step          (8'd66),
    .pump          (2'd2),
    .trim_override (1'b0),
    .trim_code     (4'd8),
    .target_count  (8'd64),
    .band_override (1'b0),
    .band_code     (5'd16),
    .bias_en       (bias_en),
    .vco_en        (vco_en),
    .ilfd_en       (ilfd_en),
    .scl_en        (scl_en),
    .out_en        (out_en),
    .cp_en         (cp_en),
    .pfd_rst       (pfd_rst),
    .preset        (preset),
    .isel          (isel),
    .band          (band),
    .trim          (trim),
    .boost         (boost),
    .mmd_run       (mmd_run),
    .p_next        (p_next),
    .lock          (lock),
    .loss_of_lock  (loss_of_lock),
    .cal_fail      (cal_fail),
    .state         (state),
    .attempts      (attempts)
  );

  // BLOCK MODELS
  real  f_vco;
  real  f_ilfd;
  real  f_mmd_in;
  real  vctl;
  real  i_pump;
  logic ilfd_locked;
  int   ilfd_violations;
  int   mmd_violations;
  int   pump_violations;

  vco_model u_vco (
    .en       (vco_en),
    .band     (band),
    .vctl     (vctl),
    .vmid     (vmid),
    .fast_ghz (FAST_GHZ),
    .slow_ghz (SLOW_GHZ),
    .kvco     (KVCO),
    .f_ghz    (f_vco)
  );

  ilfd_model u_ilfd (
    .en         (ilfd_en),
    .boost      (boost),
    .trim       (trim),
    .f_in       (f_vco),
    .free_ghz   (FREE_GHZ),
    .free_code  (FREE_CODE),
    .trim_step  (TRIM_STEP),
    .upset      (1'b0),
    .upset_ns   (0.0),
    .f_out      (f_ilfd),
    .locked     (ilfd_locked),
    .violations (ilfd_violations)
  );

  assign f_mmd_in = scl_en ? f_ilfd : 0.0;

  mmd_model u_mmd (
    .run        (mmd_run),
    .p          (p_next),
    .f_in       (f_mmd_in),
    .fmax_ghz   (FMAX_GHZ),
    .div_clk    (div_clk),
    .violations (mmd_violations)
  );

  pfd_pump_model u_pump (
    .ref_clk    (ref_clk),
    .div_clk    (div_clk),
    .pfd_rst    (pfd_rst),
    .cp_en      (cp_en),
    .isel       (isel),
    .mismatch   (MISMATCH),
    .leak_a     (0.0),
    .scale      (PUMP),
    .vctl       (vctl),
    .vdd        (VDD),
    .up         (up),
    .dn         (dn),
    .i_out      (i_pump),
    .violations (pump_violations)
  );

  filter_model #(.R1(R1), .C1(C1), .C2(C2)) u_filter (
    .i_in   (i_pump),
    .preset (preset),
    .vmid   (vmid),
    .vdd    (VDD),
    .vctl   (vctl)
  );

  // RUN
  // Assertions are counted from the enable, because the models see unknown inputs before reset.
  realtime start;
  int      waited;
  int      base;

  initial begin
    repeat (5) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1 enable = 1'b1;
    start = $realtime;
    base = ilfd_violations + mmd_violations + pump_violations;

    waited = 0;
    while (!lock && !cal_fail && waited < LIMIT_US * 50) begin
      @(posedge ref_clk);
      waited++;
    end
    #1;

    $display("trim = %0d", trim);
    $display("band = %0d", band);
    $display("attempts = %0d", attempts);
    $display("cal_fail = %0d", cal_fail);
    $display("assertions = %0d", ilfd_violations + mmd_violations + pump_violations - base);
    if (lock)
      $display("lock_us = %.3f", ($realtime - start) / 1000.0);
    else
      $display("no lock after %0d us", LIMIT_US);
    $finish;
  end

endmodule
