// Cold start of the logic around the block models, with one corner's figures as parameters.
`timescale 1ns / 1ps

module cold_start_tb #(
  parameter real VDD       = 1.8,
  parameter real FAST_GHZ  = 1.2,    // band 0 at vmid
  parameter real SLOW_GHZ  = 0.8,    // band 31 at vmid
  parameter real KVCO      = -0.6,   // GHz/V
  parameter real PUMP      = 1.0,    // pump current over its nominal
  parameter real MISMATCH  = 0.0,    // up over dn, less 1
  parameter real R1        = 7.15e3,
  parameter real C1        = 47.6e-12,
  parameter real C2        = 1.7e-12,
  parameter real FREE_GHZ  = 0.487,
  parameter int  FREE_CODE = 16,
  parameter real TRIM_STEP = 0.02,   // GHz a code, where the ends below are not given
  parameter real FREE_LOWEST_GHZ  = -1.0,  // free rate at code 0
  parameter real FREE_HIGHEST_GHZ = -1.0,  // free rate at code 31
  parameter real LOCK_LOW_GHZ  = 0.45,     // divider's lock range at FREE_CODE: the ends of the span
  parameter real LOCK_HIGH_GHZ = 1.60,     // the ilfd bench searches, not measured edges
  parameter real SETTLE_SHARE  = 0.0688,   // VCO load bias, fitted to a cold start at ff
  parameter real SETTLE_US     = 2.78,
  parameter real FMAX_GHZ  = 1.68,
  parameter int  LIMIT_US  = 60
);

  real vmid = VDD / 2.0;

  // Without the measured ends, the free rate takes the same step at every code
  real free_low  = FREE_LOWEST_GHZ > 0.0 ? FREE_LOWEST_GHZ : FREE_GHZ - TRIM_STEP * real'(FREE_CODE);
  real free_high = FREE_HIGHEST_GHZ > 0.0 ? FREE_HIGHEST_GHZ : FREE_GHZ + TRIM_STEP * real'(31 - FREE_CODE);

  // CLOCK
  logic ref_clk = 1'b0;

  always #10 ref_clk = !ref_clk;

  // LOGIC AND BLOCK MODELS
  logic       rst_n = 1'bx;
  logic       enable = 1'b0;
  logic       lock, cal_fail;
  logic [4:0] band;
  logic [4:0] trim;
  logic [1:0] attempts;
  int         ilfd_violations;
  int         mmd_violations;
  int         pump_violations;

  logic_harness #(.R1(R1), .C1(C1), .C2(C2)) u_harness (
    .ref_clk         (ref_clk),
    .rst_n           (rst_n),
    .enable          (enable),
    .standby         (1'b0),
    .auto_relock     (1'b0),
    .spread_en       (1'b0),
    .step            (8'd66),
    .pump            (2'd2),
    .div_clk_in      (1'b0),
    .up_in           (1'b0),
    .dn_in           (1'b0),
    .vdd             (VDD),
    .vmid            (vmid),
    .fast_ghz        (FAST_GHZ),
    .slow_ghz        (SLOW_GHZ),
    .kvco            (KVCO),
    .settle_share    (SETTLE_SHARE),
    .settle_us       (SETTLE_US),
    .free_low_ghz    (free_low),
    .free_ghz        (FREE_GHZ),
    .free_code       (FREE_CODE),
    .free_high_ghz   (free_high),
    .lock_low_ghz    (LOCK_LOW_GHZ),
    .lock_high_ghz   (LOCK_HIGH_GHZ),
    .drift_ghz       (0.0),
    .upset           (1'b0),
    .upset_ns        (0.0),
    .halt            (1'b0),
    .fmax_ghz        (FMAX_GHZ),
    .mismatch        (MISMATCH),
    .leak_a          (0.0),
    .pump_scale      (PUMP),
    .band            (band),
    .trim            (trim),
    .lock            (lock),
    .cal_fail        (cal_fail),
    .attempts        (attempts),
    .ilfd_violations (ilfd_violations),
    .mmd_violations  (mmd_violations),
    .pump_violations (pump_violations)
  );

  // RUN
  // Assertions are counted from the enable, because the models see unknown inputs before reset.
  realtime start;
  int      waited;
  int      base;

  // Reset is asserted by an edge, because a level held from time zero would leave the
  // divider count's asynchronous reset to a race in Icarus.
  initial begin
    #1 rst_n = 1'b0;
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
