// Directed tests of the start-up modules one at a time.
`timescale 1ns / 1ps

module units_tb;

  // CLOCK AND RESET
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;

  always #10 ref_clk = !ref_clk;

  // RESULTS
  int failures = 0;
  int checks = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  // TRIM SEARCH
  // The free rate rises by 20 MHz a code and is 0.4958 GHz at code 11, so the count
  // over 64 cycles is 63.46 there, and an unaligned window reads 63 or 64 by phase.
  logic       trim_clk;
  logic [7:0] trim_count;
  logic       trim_start = 1'b0;
  logic       trim_active = 1'b0;
  logic       trim_override = 1'b0;
  logic [4:0] trim;
  logic       trim_done;
  logic       trim_hold;
  logic       trim_ok;
  real        trim_base = 0.4958;
  real        trim_slope = 0.02;

  function automatic real free_ghz(input logic [4:0] code);
    return trim_base + trim_slope * (real'(code) - 11.0);
  endfunction

  // The MMD restarts on the edge after mmd_hold falls, and its first output edge comes
  // a whole period later plus up to one input cycle for the divide-by-2 phase. Stopping,
  // it finishes its period and holds div_clk high.
  logic trim_run = 1'b0;

  always @(posedge ref_clk)
    trim_run <= !trim_hold;

  always begin
    trim_clk = 1'b1;
    wait (trim_run);
    #2.0 trim_clk = 1'b0;
    #(10.0 / free_ghz(trim) - 2.0 + 0.001 * $itor($urandom_range(2000)));
    while (1'b1) begin
      trim_clk = 1'b1;
      if (!trim_run)
        break;
      #2.0 trim_clk = 1'b0;
      #(10.0 / free_ghz(trim) - 2.0);
    end
  end

  div_count u_trim_count (
    .div_clk   (trim_clk),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (rst_n),
    .count     (trim_count)
  );

  trim_search u_trim (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .active        (trim_active),
    .start         (trim_start),
    .override      (trim_override),
    .override_code (5'd5),
    .target        (8'd64),
    .count         (trim_count),
    .trim          (trim),
    .mmd_hold      (trim_hold),
    .done          (trim_done),
    .ok            (trim_ok)
  );

  task automatic run_trim(output logic [4:0] code, output logic ok);
    int waited;
    @(posedge ref_clk);
    #1 trim_active = 1'b1;
    trim_start = 1'b1;
    @(posedge ref_clk);
    #1 trim_start = 1'b0;
    waited = 0;
    while (!trim_done && waited < 2000) begin
      @(posedge ref_clk);
      #1 waited++;
    end
    check(trim_done, "trim search never finished");
    code = trim;
    ok = trim_ok;
    trim_active = 1'b0;
  endtask

  // BAND SEARCH
  // Period linear in the code from 1.25 GHz at code 0 to 0.80 GHz at code 31
  logic       band_clk;
  logic [7:0] band_count;
  logic       band_start = 1'b0;
  logic       band_active = 1'b0;
  logic       band_override = 1'b0;
  logic [4:0] band;
  logic       band_done;
  logic       band_hold;
  logic       band_ok;
  real        band_scale = 1.0;

  function automatic real vco_ghz(input logic [4:0] code);
    return band_scale / (0.80 + 0.45 * real'(code) / 31.0);
  endfunction

  logic band_run = 1'b0;

  always @(posedge ref_clk)
    band_run <= !band_hold;

  always begin
    band_clk = 1'b1;
    wait (band_run);
    #1.0 band_clk = 1'b0;
    #(20.0 / vco_ghz(band) - 1.0 + 0.001 * $itor($urandom_range(1000)));
    while (1'b1) begin
      band_clk = 1'b1;
      if (!band_run)
        break;
      #1.0 band_clk = 1'b0;
      #(20.0 / vco_ghz(band) - 1.0);
    end
  end

  div_count u_band_count (
    .div_clk   (band_clk),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (rst_n),
    .count     (band_count)
  );

  band_search u_band (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .active        (band_active),
    .start         (band_start),
    .override      (band_override),
    .override_code (5'd21),
    .count         (band_count),
    .band          (band),
    .mmd_hold      (band_hold),
    .done          (band_done),
    .ok            (band_ok)
  );

  task automatic run_band(output logic [4:0] code, output logic ok);
    int waited;
    @(posedge ref_clk);
    #1 band_active = 1'b1;
    band_start = 1'b1;
    @(posedge ref_clk);
    #1 band_start = 1'b0;
    waited = 0;
    while (!band_done && waited < 2000) begin
      @(posedge ref_clk);
      #1 waited++;
    end
    check(band_done, "band search never finished");
    code = band;
    ok = band_ok;
    band_active = 1'b0;
  endtask

  // LOCK DETECT
  // The divider runs at the reference rate, and the pulses are drawn by hand.
  logic       detect_clk = 1'b0;
  logic [7:0] detect_count;
  logic       detect_run = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic       detect_lock;
  logic       detect_loss;
  real        up_ns = 0.3;
  real        dn_ns = 0.3;
  int         losses = 0;

  // Divider state: 0 runs at the reference rate, 1 stops, 2 runs at twice the rate
  int detect_divider = 0;

  always begin
    #(detect_divider == 2 ? 5.0 : 10.0);
    if (detect_divider != 1)
      detect_clk = !detect_clk;
  end

  always @(posedge ref_clk) begin
    fork
      begin up = 1'b1; #(up_ns) up = 1'b0; end
      begin dn = 1'b1; #(dn_ns) dn = 1'b0; end
    join
  end

  always @(posedge ref_clk)
    if (rst_n && detect_loss)
      losses++;

  div_count u_detect_count (
    .div_clk   (detect_clk),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (rst_n),
    .count     (detect_count)
  );

  lock_detect u_detect (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .run   (detect_run),
    .up    (up),
    .dn    (dn),
    .count (detect_count),
    .lock  (detect_lock),
    .loss  (detect_loss)
  );

  task automatic long_pulses(input int count, input int spacing, input logic on_up, input real width);
    repeat (count) begin
      @(negedge ref_clk);
      if (on_up) up_ns = width; else dn_ns = width;
      @(negedge ref_clk);
      up_ns = 0.3;
      dn_ns = 0.3;
      cycles(spacing - 1);
    end
  endtask

  // SEQUENCER
  // Searches and detector are stubs driven from the bench.
  logic       stub_hold = 1'b0;
  logic       enable = 1'b0;
  logic       standby = 1'b0;
  logic       auto_relock = 1'b0;
  logic       stub_trim_done = 1'b0;
  logic       stub_trim_ok = 1'b1;
  logic       stub_band_done = 1'b0;
  logic       stub_band_ok = 1'b1;
  logic       stub_lock = 1'b0;
  logic       stub_loss = 1'b0;
  logic       seq_trim_start;
  logic       seq_trim_active;
  logic       seq_band_start;
  logic       seq_band_active;
  logic       seq_detect_run;
  logic       bias_en, vco_en, ilfd_en, scl_en, out_en, boost, mmd_run;
  logic       cp_en, pfd_rst, preset, spread_run, spread_rst_n;
  logic       seq_lock, loss_of_lock, cal_fail;
  logic [3:0] state;
  logic [1:0] attempts;
  int         trim_starts = 0;
  int         band_starts = 0;
  realtime    mmd_rise = 0;
  realtime    release_fall = 0;

  seq u_seq (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .standby      (standby),
    .auto_relock  (auto_relock),
    .spread_en    (1'b1),
    .trim_done    (stub_trim_done),
    .trim_ok      (stub_trim_ok),
    .band_done    (stub_band_done),
    .band_ok      (stub_band_ok),
    .detect_lock  (stub_lock),
    .detect_loss  (stub_loss),
    .mmd_hold     (stub_hold),
    .trim_start   (seq_trim_start),
    .trim_active  (seq_trim_active),
    .band_start   (seq_band_start),
    .band_active  (seq_band_active),
    .detect_run   (seq_detect_run),
    .bias_en      (bias_en),
    .vco_en       (vco_en),
    .ilfd_en      (ilfd_en),
    .scl_en       (scl_en),
    .out_en       (out_en),
    .boost        (boost),
    .mmd_run      (mmd_run),
    .cp_en        (cp_en),
    .pfd_rst      (pfd_rst),
    .preset       (preset),
    .spread_run   (spread_run),
    .spread_rst_n (spread_rst_n),
    .lock         (seq_lock),
    .loss_of_lock (loss_of_lock),
    .cal_fail     (cal_fail),
    .state        (state),
    .attempts     (attempts)
  );

  // Searches answer 20 cycles after their start
  always @(posedge ref_clk) begin
    if (seq_trim_start) begin
      trim_starts++;
      fork begin repeat (20) @(posedge ref_clk); #1 stub_trim_done = 1'b1; @(posedge ref_clk); #1 stub_trim_done = 1'b0; end join_none
    end
    if (seq_band_start) begin
      band_starts++;
      fork begin repeat (20) @(posedge ref_clk); #1 stub_band_done = 1'b1; @(posedge ref_clk); #1 stub_band_done = 1'b0; end join_none
    end
  end

  always @(posedge mmd_run) mmd_rise = $realtime;
  always @(negedge pfd_rst) release_fall = $realtime;

  task automatic wait_state(input logic [3:0] target, input int limit, input string what);
    int waited;
    waited = 0;
    while (state != target && waited < limit) begin
      @(posedge ref_clk);
      #1 waited++;
    end
    check(state == target, what);
  endtask

  // SEQUENCE
  logic [4:0] code;
  logic [4:0] first_code;
  logic [4:0] band_code;
  logic       ok;
  int         different;
  realtime    vco_started;
  int         waited;

  initial begin
    cycles(3);
    rst_n = 1'b1;
    cycles(3);

    // Trim: code 11 (0.4958 GHz, the last code under 0.5 GHz) from every start phase
    different = 0;
    for (int run = 0; run < 8; run++) begin
      #(2.7 * run);
      run_trim(code, ok);
      if (run == 0)
        first_code = code;
      if (code != first_code)
        different++;
      check(ok, "trim verifying count out of tolerance");
    end
    $display("trim search: code %0d (%.4f GHz) from 8 window phases, %0d different", first_code,
             free_ghz(first_code), different);
    check(first_code == 5'd11, $sformatf("trim code %0d, expected 11", first_code));
    check(different == 0, "trim code depends on the window phase");

    // Trim: every code at 57.6 counts, so the search ends at the top and the verify refuses it
    trim_base = 0.45;
    trim_slope = 0.0;
    run_trim(code, ok);
    check(code == 5'd31 && !ok, $sformatf("unreachable trim gave code %0d ok %0d", code, ok));
    trim_base = 0.4958;
    trim_slope = 0.02;
    trim_override = 1'b1;
    run_trim(code, ok);
    check(code == 5'd5 && ok, "trim override not taken");
    trim_override = 1'b0;

    // Band: code 13 is the last at or above 1.0 GHz
    for (int run = 0; run < 4; run++) begin
      #(3.1 * run);
      run_band(band_code, ok);
      $display("band search: code %0d (%.4f GHz at vmid), ok %0d", band_code, vco_ghz(band_code), ok);
      check(band_code == 5'd13 && ok, $sformatf("band code %0d ok %0d, expected 13", band_code, ok));
    end
    band_scale = 0.7;
    run_band(band_code, ok);
    check(band_code == 5'd0 && !ok, $sformatf("too slow a VCO gave band %0d ok %0d", band_code, ok));
    band_scale = 1.0;
    band_override = 1'b1;
    run_band(band_code, ok);
    check(band_code == 5'd21 && ok, "band override not taken");
    band_override = 1'b0;

    // Lock detect: 64 clean cycles and a good count
    detect_run = 1'b1;
    cycles(60);
    check(!detect_lock, "lock before 64 clean cycles");
    cycles(50);
    check(detect_lock, "no lock after 110 clean cycles");

    // Pulses of 4.5 ns are clean, 5.5 ns are errors, either signal
    long_pulses(8, 2, 1'b1, 4.5);
    long_pulses(8, 2, 1'b0, 4.5);
    check(detect_lock && losses == 0, "pulses of 4.5 ns broke lock");
    long_pulses(3, 5, 1'b1, 5.5);
    cycles(20);
    check(detect_lock && losses == 0, "three errors in 16 cycles broke lock");
    long_pulses(4, 3, 1'b1, 5.5);
    cycles(5);
    check(!detect_lock && losses == 1, "four long up pulses in 16 cycles did not break lock");
    cycles(110);
    check(detect_lock, "no relock after clean cycles");
    long_pulses(4, 3, 1'b0, 5.5);
    cycles(5);
    check(!detect_lock && losses == 2, "four long dn pulses in 16 cycles did not break lock");

    // A stopped or runaway divider with clean pulses is lost on its count within 40 cycles
    for (int mode = 1; mode <= 2; mode++) begin
      cycles(110);
      check(detect_lock, "no relock before the divider test");
      detect_divider = mode;
      waited = 0;
      while (detect_lock && waited < 100) begin
        cycles(1);
        waited++;
      end
      cycles(2);
      check(!detect_lock && waited <= 40 && losses == mode + 2,
            $sformatf("%s divider: lock %0d after %0d cycles, %0d losses", mode == 1 ? "stopped" : "runaway",
                      detect_lock, waited, losses));
      detect_divider = 0;
    end
    detect_run = 1'b0;

    // Sequencer: bias settle, trim with the VCO off, band with boost and preset
    enable = 1'b1;
    cycles(2);
    check(bias_en && !vco_en && !ilfd_en && state == 4'd1, "bias not settling alone");
    wait_state(4'd2, 120, "no trim search after the bias settle");
    check(!vco_en && ilfd_en && scl_en && !mmd_run && !boost && pfd_rst && !cp_en,
          "trim controls wrong");
    cycles(15);
    check(!mmd_run, "MMD started before the divider had run for 16 edges");
    cycles(2);
    check(mmd_run, "MMD not started 17 edges after the divider");
    stub_hold = 1'b1;
    cycles(1);
    check(!mmd_run, "search hold does not stop the MMD");
    stub_hold = 1'b0;
    cycles(1);
    check(mmd_run, "MMD not restarted after the hold");
    wait_state(4'd3, 40, "no band search after the trim");
    #10;
    check(vco_en && out_en && boost && preset && mmd_run && pfd_rst && !cp_en, "band controls wrong");
    vco_started = $realtime;
    wait (seq_band_start);
    check($realtime - vco_started > 3990.0, $sformatf("band search started %.1f ns after vco_en", $realtime - vco_started));

    // Close: MMD held, then released on a rising edge with the detector on the next falling edge
    wait_state(4'd4, 40, "no close after the band");
    check(!mmd_run && !boost && pfd_rst, "close does not hold the MMD");
    wait_state(4'd5, 10, "no acquire after close");
    #15;
    check(mmd_run && !pfd_rst && cp_en && !preset, "loop not released");
    check(release_fall - mmd_rise > 9.0 && release_fall - mmd_rise < 11.0,
          $sformatf("detector released %.1f ns after the MMD", release_fall - mmd_rise));

    // Lock, then a standby keeps the bias and codes and reruns from the trim
    stub_lock = 1'b1;
    cycles(3);
    check(state == 4'd6 && seq_lock && spread_rst_n && spread_run, "lock not taken");
    standby = 1'b1;
    cycles(2);
    check(state == 4'd7 && bias_en && vco_en && ilfd_en && scl_en && !mmd_run && !cp_en,
          "standby does not stop the MMD ahead of the divider");
    cycles(3);
    check(state == 4'd7 && bias_en && !vco_en && !ilfd_en && !scl_en && !out_en && !mmd_run && !cp_en,
          "standby controls wrong");
    standby = 1'b0;
    cycles(2);
    check(state == 4'd2 && attempts == 2'd1, "standby exit not at the trim search");
    wait_state(4'd6, 400, "no lock after standby");

    // Loss with auto_relock reruns from the band search
    auto_relock = 1'b1;
    stub_lock = 1'b0;
    @(negedge ref_clk) stub_loss = 1'b1;
    @(negedge ref_clk) stub_loss = 1'b0;
    cycles(1);
    check(state == 4'd3 && loss_of_lock, "loss did not rerun the band search");
    auto_relock = 1'b0;

    // Lock that never comes: three attempts, then cal_fail
    trim_starts = 0;
    wait_state(4'd8, 3000, "no cal_fail after the lock timeouts");
    check(cal_fail && attempts == 2'd3 && trim_starts == 2, $sformatf("cal_fail with %0d attempts, %0d trims",
          attempts, trim_starts));
    cycles(4);
    check(!vco_en && !mmd_run && !cp_en && pfd_rst, "loop not stopped on cal_fail");
    enable = 1'b0;
    cycles(2);
    check(state == 4'd0 && !cal_fail && !bias_en, "enable low did not clear");

    // A failed band verification counts as a failed attempt
    stub_band_ok = 1'b0;
    enable = 1'b1;
    wait_state(4'd8, 1500, "failed verifications did not end in cal_fail");
    check(attempts == 2'd3, "band failure attempts");
    enable = 1'b0;

    $display("units_tb: %0d failures in %0d checks", failures, checks);
    $finish;
  end

endmodule
