// Self-checking testbench for the spread profile, the MASH and their control.
`timescale 1ns / 1ps

module spread_tb;

  localparam longint     ONE          = 64'sd1048576;  // 2^20, one modulus step
  localparam logic [19:0] TOP         = 20'hFFFFF;
  localparam int         PERIOD       = 1600;
  localparam int         HALF         = 800;
  localparam int         MASH_CYCLES  = 65536;
  localparam int         CYCLE_LIMIT  = 1500000;
  localparam int         WAIT_LIMIT   = 4000;

  // Phase error bound while spreading is one modulus step. After a stop the last
  // fraction's shortfall from 1 (at most the step plus one LSB) is added once.
  localparam longint     PHASE_LIMIT  = ONE;
  localparam longint     STOP_LIMIT   = ONE + 256;

  // CLOCKS
  // ref_clk is a little slower so that settings cross at every phase.
  logic div_clk = 1'b0;
  logic ref_clk = 1'b0;

  always #10 div_clk = !div_clk;
  always #10.35 ref_clk = !ref_clk;

  // RESULTS
  int failures = 0;
  int checks = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Reduction XOR is X when any bit is X or Z. Icarus 13 gives wrong $isunknown
  // results on a concatenation, so the bench does not use it.
  function automatic logic unknown(input logic [31:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic int triangle(input int index);
    return (index <= HALF) ? index : PERIOD - index;
  endfunction

  // MASH ALONE
  logic        mash_rst_n = 1'b1;
  logic        mash_run = 1'b0;
  logic [19:0] mash_fraction = '0;
  logic [2:0]  mash_p;

  mash u_mash (
    .clk      (div_clk),
    .rst_n    (mash_rst_n),
    .run      (mash_run),
    .fraction (mash_fraction),
    .p_next   (mash_p)
  );

  // SPREAD CONTROL
  logic        rst_n = 1'b1;
  logic        spread_en = 1'b0;
  logic [7:0]  step = 8'd66;
  logic [2:0]  p_next;
  logic        active;
  logic [19:0] fraction;

  spread u_spread (
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .spread_en (spread_en),
    .step      (step),
    .p_next    (p_next),
    .active    (active),
    .fraction  (fraction)
  );

  // REFERENCE MODEL AND MONITOR
  // Sampled on the falling edge, after the outputs have settled. index is the
  // profile position after the last rising edge, 0 at the top.
  logic   monitor_on = 1'b0;
  int     cycle = 0;
  int     index = 0;
  int     step_expected = 66;
  longint phase = 0;          // divider phase against the ideal, 2^-20 steps
  longint previous_x = ONE;
  longint consumed;
  int     enable_high = 0;    // falling edges the request has been steady
  int     enable_low = 0;
  logic   was_active = 1'b0;
  logic   expect_stop = 1'b0;
  int     starts = 0;
  int     stops = 0;
  int     periods = 0;
  int     since_start = 0;
  int     since_top = 0;
  int     lowest = 0;
  int     lowest_at = 0;
  int     depth = 0;
  longint period_p = 0;
  longint period_x = 0;
  int     first_sum = 0;
  real    worst_phase = 0.0;

  always @(negedge div_clk) begin
    cycle++;
    if (cycle > CYCLE_LIMIT) begin
      failures++;
      $display("FAIL: cycle limit of %0d reached", CYCLE_LIMIT);
      $display("spread_tb: %0d failures in %0d checks", failures, checks);
      $finish;
    end

    if (spread_en) begin
      enable_high++;
      enable_low = 0;
    end else begin
      enable_low++;
      enable_high = 0;
    end

    if (monitor_on && !rst_n) begin
      // Reset values. The request counters restart two cycles back for the reset synchroniser.
      check(p_next == 3'd2 && !active && fraction == TOP, "outputs not at reset value during reset");
      index       = 0;
      phase       = 0;
      previous_x  = ONE;
      was_active  = 1'b0;
      expect_stop = 1'b0;
      enable_high = -2;
      enable_low  = -2;
    end else if (monitor_on) begin
      check(!unknown({8'd0, p_next, active, fraction}), "unknown output");
      check(p_next <= 3'd3, "p_next above 3, modulus above 11");

      // Bypass
      if (!active)
        check(p_next == 3'd2 && fraction == TOP, "spread off but M is not 10 at the top");

      // Start and stop
      if (active && !was_active) begin
        starts++;
        check(index == 0, "spread started away from the top");
        check(enable_high >= 6, "spread started without a synchronised request");
        phase       = 0;
        since_start = 0;
        since_top   = 0;
        first_sum   = 0;
        lowest      = int'(TOP);
        lowest_at   = 0;
        period_p    = 0;
        period_x    = 0;
      end
      if (!active && was_active) begin
        stops++;
        check(index == 0, "spread stopped away from the top");
        check(enable_low >= 6, "spread stopped without a synchronised request");
      end
      if (expect_stop)
        check(!active, "spread off was not taken at the top");
      if (was_active && enable_high >= 4)
        check(active, "spread stopped while requested");
      if (!active && enable_high >= 7)
        check(1'b0, "spread on not taken within the synchroniser latency");

      // Profile against the ideal triangle
      if (active) begin
        consumed = longint'(TOP) - longint'(triangle(index) * step_expected);
        index    = (index + 1) % PERIOD;
        check(longint'(fraction) == longint'(TOP) - longint'(triangle(index) * step_expected),
              $sformatf("fraction %0d off the triangle at index %0d", fraction, index));
      end else begin
        consumed = ONE;
      end

      // Divider phase
      phase = phase + longint'(p_next) * ONE - ONE - previous_x;
      previous_x = consumed;
      if (active)
        check(phase < PHASE_LIMIT && phase > -PHASE_LIMIT,
              $sformatf("divider phase %0d off the ideal by a modulus step or more", phase));
      else
        check(phase <= STOP_LIMIT && phase >= -STOP_LIMIT,
              $sformatf("divider phase %0d off the ideal after stop", phase));
      if ($itor(phase) / $itor(ONE) > worst_phase)
        worst_phase = $itor(phase) / $itor(ONE);
      if (-$itor(phase) / $itor(ONE) > worst_phase)
        worst_phase = -$itor(phase) / $itor(ONE);

      // First moduli after spread on
      if (active) begin
        since_start++;
        if (since_start <= 32)
          first_sum += int'(p_next) - 2;
        if (since_start == 32) begin
          check(first_sum >= -1 && first_sum <= 1,
                $sformatf("first 32 moduli after spread on differ from 10 by %0d in sum", first_sum));
          $display("spread on %0d: first 32 moduli average %.4f", starts, 10.0 + $itor(first_sum) / 32.0);
        end
      end

      // Period and depth from the output alone
      if (active) begin
        since_top++;
        period_p += longint'(p_next) + 8;
        period_x += consumed;
        if (int'(fraction) < lowest) begin
          lowest    = int'(fraction);
          lowest_at = since_top;
        end
        if (fraction == TOP) begin
          depth = int'(TOP) - lowest;
          periods++;
          check(since_top == PERIOD, $sformatf("profile period of %0d div_clk cycles", since_top));
          check(lowest_at == HALF, $sformatf("profile bottom after %0d cycles", lowest_at));
          check(depth == HALF * step_expected,
                $sformatf("profile depth %0d LSB for step %0d", depth, step_expected));
          check(period_p * ONE - (9 * PERIOD * ONE + period_x) < 2 * ONE &&
                period_p * ONE - (9 * PERIOD * ONE + period_x) > -2 * ONE,
                "mean modulus over the period off the triangle's mean");
          if (periods == 1 || step_expected != 66)
            $display("period %0d cycles, step %0d, depth %0d LSB (%.4f %% of M), mean M %.6f, ideal %.6f",
                     since_top, step_expected, depth,
                     100.0 * $itor(depth) / $itor(ONE) / 10.0,
                     $itor(period_p) / $itor(PERIOD),
                     9.0 + $itor(period_x) / $itor(ONE) / $itor(PERIOD));
          since_top = 0;
          lowest    = int'(TOP);
          period_p  = 0;
          period_x  = 0;
        end
      end

      expect_stop = active && index == 0 && enable_low >= 6;
      was_active  = active;
    end
  end

  // STIMULUS HELPERS
  task automatic wait_div(input int count);
    repeat (count) @(negedge div_clk);
    #1;
  endtask

  task automatic request(input logic on);
    @(posedge ref_clk);
    #1 spread_en = on;
  endtask

  task automatic write_step(input logic [7:0] value);
    @(posedge ref_clk);
    #1 step = value;
  endtask

  task automatic wait_index(input int target);
    int waited;
    waited = 0;
    while (index != target && waited < WAIT_LIMIT) begin
      wait_div(1);
      waited++;
    end
    check(index == target, $sformatf("profile index %0d never reached", target));
  endtask

  task automatic wait_active(input logic level);
    int waited;
    waited = 0;
    while (active !== level && waited < WAIT_LIMIT) begin
      wait_div(1);
      waited++;
    end
    check(active === level, "active never changed");
  endtask

  // Turn the spread off at a profile index and check the stop waits for the top.
  task automatic stop_at(input int target);
    int waited;
    wait_index(target);
    request(1'b0);
    waited = 0;
    while (active && waited < WAIT_LIMIT) begin
      wait_div(1);
      waited++;
    end
    check(!active, "spread never turned off");
    $display("spread off requested at index %0d, taken after %0d cycles at the top", target, waited);
    check(waited >= PERIOD - target - 1 && waited <= PERIOD - target + 4,
          $sformatf("stop requested at index %0d took %0d cycles", target, waited));
  endtask

  // Constant fraction into the MASH alone. The divider phase must stay within one
  // modulus step of the ideal, so the mean is within 2 / MASH_CYCLES of 9 + fraction.
  task automatic run_mash(input logic [19:0] value);
    longint mash_phase;
    longint sum;
    longint previous;
    int     low;
    int     high;

    @(negedge div_clk);
    mash_run = 1'b0;
    @(negedge div_clk);
    check(mash_p == 3'd2, "MASH bypass is not M = 10");
    mash_fraction = value;
    mash_run      = 1'b1;
    mash_phase    = 0;
    sum           = 0;
    previous      = ONE;
    low           = 7;
    high          = 0;

    repeat (MASH_CYCLES) begin
      @(negedge div_clk);
      check(!unknown({29'd0, mash_p}), "unknown MASH output");
      check(mash_p <= 3'd3, "MASH p_next above 3, modulus above 11");
      if (int'(mash_p) < low) low = int'(mash_p);
      if (int'(mash_p) > high) high = int'(mash_p);
      sum        += longint'(mash_p) - 1;
      mash_phase += (longint'(mash_p) - 1) * ONE - previous;
      previous    = longint'(value);
      check(mash_phase < PHASE_LIMIT && mash_phase > -PHASE_LIMIT,
            $sformatf("MASH phase %0d off the ideal for fraction 0x%05h", mash_phase, value));
    end

    check(sum * ONE - longint'(MASH_CYCLES) * longint'(value) < 2 * ONE &&
          sum * ONE - longint'(MASH_CYCLES) * longint'(value) > -2 * ONE,
          $sformatf("mean modulus off for fraction 0x%05h", value));
    $display("fraction 0x%05h: mean M %.7f, ideal %.7f, error %.2f ppm, M %0d to %0d",
             value, 9.0 + $itor(sum) / $itor(MASH_CYCLES), 9.0 + $itor(value) / $itor(ONE),
             1.0e6 * ($itor(sum) / $itor(MASH_CYCLES) - $itor(value) / $itor(ONE)) / 10.0,
             low + 8, high + 8);
    mash_run = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    // Reset, checked after the first clock edge because randomised flops see no
    // falling reset edge when they already hold zero
    #1;
    rst_n      = 1'b0;
    mash_rst_n = 1'b0;
    @(posedge div_clk);
    #1;
    check(!unknown({5'd0, p_next, active, fraction, mash_p}), "unknown output in reset");
    check(p_next == 3'd2 && mash_p == 3'd2, "p_next in reset is not 2");
    check(!active && fraction == TOP, "spread not idle at the top in reset");
    monitor_on = 1'b1;
    wait_div(4);
    rst_n      = 1'b1;
    mash_rst_n = 1'b1;

    // MASH with constant fractions
    run_mash(20'h00000);
    run_mash(20'h00001);
    run_mash(20'h00002);
    run_mash(20'h3039);
    run_mash(20'h33333);
    run_mash(20'h80000);
    run_mash(20'hCCCCD);
    run_mash(TOP - 20'd52800);
    run_mash(TOP - 20'd1);
    run_mash(TOP);

    // Default step, two periods, then off from the falling half
    wait_div(20);
    step_expected = 66;
    request(1'b1);
    wait_active(1'b1);
    wait_div(2 * PERIOD - 2);
    stop_at(300);
    wait_div(40);

    // New step while idle, then off from the rising half
    write_step(8'd100);
    wait_div(10);
    step_expected = 100;
    request(1'b1);
    wait_active(1'b1);
    wait_div(PERIOD);
    stop_at(1200);
    wait_div(20);

    // A write while running waits for the next idle
    request(1'b1);
    wait_active(1'b1);
    wait_div(200);
    write_step(8'd40);
    wait_div(PERIOD);
    stop_at(400);
    wait_div(10);
    step_expected = 40;
    request(1'b1);
    wait_active(1'b1);

    // A short off request away from the top is not taken
    wait_index(500);
    request(1'b0);
    wait_div(4);
    request(1'b1);
    wait_div(PERIOD);
    check(active, "short off request stopped the spread");

    // An off request just before the top
    wait_index(PERIOD - 3);
    request(1'b0);
    wait_active(1'b0);
    wait_div(10);

    // Reset while spreading, then restart from the top
    step_expected = 66;
    write_step(8'd66);
    wait_div(10);
    request(1'b1);
    wait_active(1'b1);
    wait_index(700);
    #3;
    rst_n = 1'b0;
    #1;
    check(p_next == 3'd2 && !active && fraction == TOP, "asynchronous reset not immediate");
    wait_div(3);
    rst_n = 1'b1;
    wait_active(1'b1);
    wait_div(PERIOD + 50);
    stop_at(900);
    wait_div(50);

    // A step written in the same reference cycle as the enable is taken at once
    step_expected = 120;
    @(posedge ref_clk);
    #1 step = 8'd120;
    spread_en = 1'b1;
    wait_active(1'b1);
    wait_div(PERIOD);
    stop_at(200);
    wait_div(20);

    // So is a step written one reference cycle after the enable
    step_expected = 90;
    @(posedge ref_clk);
    #1 spread_en = 1'b1;
    @(posedge ref_clk);
    #1 step = 8'd90;
    wait_active(1'b1);
    wait_div(PERIOD);
    stop_at(100);
    wait_div(20);

    // The reset while spreading ends one run without a stop
    check(starts == 8 && stops == 7, $sformatf("%0d starts and %0d stops", starts, stops));
    check(periods >= 7, $sformatf("only %0d full periods", periods));
    $display("%0d starts, %0d stops, %0d full periods, worst divider phase error %.3f of a modulus step",
             starts, stops, periods, worst_phase);
    $display("spread_tb: %0d failures in %0d checks", failures, checks);
    if (failures != 0)
      $fatal(1, "spread_tb failed");
    $finish;
  end

endmodule
