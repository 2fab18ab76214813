// Reset test of the whole start-up logic: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUTS = 19;

  // CLOCKS
  // div_clk never stops, so a count window also takes the edges of its hold and reads about 66
  // cycles of it. At 47.6 MHz both searches pass their verifies and the sequence reaches RUN.
  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;

  always #10 ref_clk = !ref_clk;
  always #10.5 div_clk = !div_clk;

  // LOGIC
  logic       rst_n = 1'bx;
  logic       enable = 1'b0;
  logic       spread_en = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic       bias_en, vco_en, ilfd_en, scl_en, out_en, cp_en, pfd_rst, preset, boost, mmd_run;
  logic [1:0] isel;
  logic [4:0] band;
  logic [4:0] trim;
  logic [2:0] p_next;
  logic       lock, loss_of_lock, cal_fail;
  logic [3:0] state;
  logic [1:0] attempts;

  // The testbench drives div_clk, up and dn itself, so no block model runs
  logic_harness #(.LOOP(1'b0)) u_harness (
    .*,
    .standby         (1'b0),
    .auto_relock     (1'b0),
    .step            (8'd66),
    .pump            (2'd2),
    .div_clk_in      (div_clk),
    .up_in           (up),
    .dn_in           (dn),
    .vdd             (1.8),
    .vmid            (0.9),
    .fast_ghz        (0.0),
    .slow_ghz        (0.0),
    .kvco            (0.0),
    .settle_share    (0.0),
    .settle_us       (0.0),
    .free_low_ghz    (0.0),
    .free_ghz        (0.0),
    .free_code       (0),
    .free_high_ghz   (0.0),
    .lock_low_ghz    (0.0),
    .lock_high_ghz   (0.0),
    .drift_ghz       (0.0),
    .upset           (1'b0),
    .upset_ns        (0.0),
    .halt            (1'b0),
    .fmax_ghz        (0.0),
    .mismatch        (0.0),
    .leak_a          (0.0),
    .pump_scale      (0.0),
    .div_clk         (),
    .up              (),
    .dn              (),
    .f_vco           (),
    .f_ilfd          (),
    .vctl            (),
    .i_pump          (),
    .ilfd_locked     (),
    .ilfd_violations (),
    .mmd_violations  (),
    .pump_violations ()
  );

  // Short detector pulses on every reference edge once the loop is closed
  always @(posedge ref_clk) begin
    if (!pfd_rst) begin
      #0.1 up = 1'b1;
      dn = 1'b1;
      #0.2 up = 1'b0;
      dn = 1'b0;
    end
  end

  // MONITOR
  // Reduction XOR is X when any bit is X or Z, which Icarus handles on every width.
  string names[OUTPUTS] = '{"bias_en", "vco_en", "ilfd_en", "scl_en", "out_en", "cp_en", "pfd_rst",
                            "preset", "isel", "band", "trim", "boost", "mmd_run", "p_next", "lock",
                            "loss_of_lock", "cal_fail", "state", "attempts"};
  logic  unknown[OUTPUTS];
  logic  seen[OUTPUTS];
  logic  monitor_on = 1'b0;
  int    samples = 0;

  always_comb begin
    unknown[0]  = (^bias_en) === 1'bx;
    unknown[1]  = (^vco_en) === 1'bx;
    unknown[2]  = (^ilfd_en) === 1'bx;
    unknown[3]  = (^scl_en) === 1'bx;
    unknown[4]  = (^out_en) === 1'bx;
    unknown[5]  = (^cp_en) === 1'bx;
    unknown[6]  = (^pfd_rst) === 1'bx;
    unknown[7]  = (^preset) === 1'bx;
    unknown[8]  = (^isel) === 1'bx;
    unknown[9]  = (^band) === 1'bx;
    unknown[10] = (^trim) === 1'bx;
    unknown[11] = (^boost) === 1'bx;
    unknown[12] = (^mmd_run) === 1'bx;
    unknown[13] = (^p_next) === 1'bx;
    unknown[14] = (^lock) === 1'bx;
    unknown[15] = (^loss_of_lock) === 1'bx;
    unknown[16] = (^cal_fail) === 1'bx;
    unknown[17] = (^state) === 1'bx;
    unknown[18] = (^attempts) === 1'bx;
  end

  // Sampled on both reference edges, since pfd_rst and its neighbours change on the falling one
  always @(ref_clk) begin
    #1;
    if (monitor_on) begin
      samples++;
      for (int i = 0; i < OUTPUTS; i++) begin
        if (unknown[i] && !seen[i]) begin
          seen[i] = 1'b1;
          $display("FAIL at %0.1f ns: %s unknown after reset", $realtime, names[i]);
        end
      end
    end
  end

  // SEQUENCE
  int count;

  initial begin
    for (int i = 0; i < OUTPUTS; i++)
      seen[i] = 1'b0;

    // Reset asserted from an unknown level, checked from the first clock edge on
    #3 rst_n = 1'b0;
    @(posedge ref_clk);
    monitor_on = 1'b1;
    repeat (5) @(posedge ref_clk);
    #2 rst_n = 1'b1;

    // Idle, then the whole start-up: searches, close, lock and the spread
    repeat (100) @(posedge ref_clk);
    #2 enable = 1'b1;
    spread_en = 1'b1;
    repeat (5000) @(posedge ref_clk);

    // Reset again in the middle of a sequence
    #2 enable = 1'b0;
    #5 enable = 1'b1;
    repeat (700) @(posedge ref_clk);
    #3 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    repeat (200) @(posedge ref_clk);

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (seen[i])
        count++;
    $display("reset_tb: %0d outputs checked at %0d samples, last state %0d, attempts %0d", OUTPUTS, samples,
             state, attempts);
    $display("reset_unknown = %0d", count);
    $finish;
  end

endmodule
