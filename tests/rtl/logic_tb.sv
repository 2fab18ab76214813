// Self-checking testbench of the start-up logic with its loops closed around the block models.
`timescale 1ns / 1ps

module logic_tb;

  localparam logic [19:0] TOP = 20'hFFFFF;

  // RESULTS
  int    failures = 0;
  int    checks = 0;
  int    case_failures = 0;
  string case_name = "";
  string summary[$];

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      case_failures++;
      $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
    end
  endtask

  // Enable order, counted over the whole run
  int order_hazards = 0;
  int order_base = 0;

  task automatic begin_case(input string name, input string purpose);
    case_name     = name;
    case_failures = 0;
    order_base    = order_hazards;
    $display("");
    $display("case %s: %s", name, purpose);
  endtask

  task automatic end_case();
    string result;
    check(order_hazards == order_base,
          $sformatf("%0d edges with the MMD running on a divider that had not started or had stopped",
                    order_hazards - order_base));
    result = case_failures == 0 ? "pass" : $sformatf("FAIL (%0d checks)", case_failures);
    $display("case %s: %s", case_name, result);
    summary.push_back($sformatf("%-16s %s", case_name, result));
  endtask

  // CORNER TABLES
  string table_path = "tests/cases/model_corners.txt";
  string divider_path = "tests/cases/model_divider.txt";
  string corner_names[3] = '{"tt", "ss", "ff"};
  logic  corner_found[3] = '{1'b0, 1'b0, 1'b0};
  real   table_vdd[3];
  real   table_kvco[3];
  real   table_cover_low[3];
  real   table_cover_high[3];
  real   table_free[3];
  int    table_trim[3];
  real   table_trim_step[3];
  real   table_fmax[3];
  real   table_mismatch[3];
  logic  divider_found[3] = '{1'b0, 1'b0, 1'b0};
  real   table_free_lowest[3];
  real   table_free_highest[3];
  int    table_trim_count[3];
  real   table_step_counts[3];
  real   table_lock_low[3];
  real   table_lock_high[3];

  // A missing file, an unparsed line or a missing corner is a failure, never a default.
  task automatic read_table();
    int    fd;
    int    fields;
    int    status;
    string line;
    string name;
    real   values[8];
    int    code;
    void'($value$plusargs("corners=%s", table_path));
    fd = $fopen(table_path, "r");
    check(fd != 0, $sformatf("corner table %s cannot be read", table_path));
    if (fd == 0)
      return;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0 || line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %f %f %f %f %f %d %f %f %f", name, values[0], values[1], values[2],
                       values[3], values[4], code, values[5], values[6], values[7]);
      check(fields == 10, $sformatf("corner table line not understood: %s", line));
      if (fields != 10)
        continue;
      for (int i = 0; i < 3; i++) begin
        if (name == corner_names[i]) begin
          corner_found[i]     = 1'b1;
          table_vdd[i]        = values[0];
          table_kvco[i]       = values[1];
          table_cover_low[i]  = values[2];
          table_cover_high[i] = values[3];
          table_free[i]       = values[4];
          table_trim[i]       = code;
          table_trim_step[i]  = values[5];
          table_fmax[i]       = values[6];
          table_mismatch[i]   = values[7] / 100.0;
        end
      end
    end
    $fclose(fd);
    for (int i = 0; i < 3; i++)
      check(corner_found[i], $sformatf("corner %s missing from %s", corner_names[i], table_path));

    // DIVIDER
    void'($value$plusargs("divider=%s", divider_path));
    fd = $fopen(divider_path, "r");
    check(fd != 0, $sformatf("divider table %s cannot be read", divider_path));
    if (fd == 0)
      return;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0 || line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %f %f %d %f %f %f", name, values[0], values[1], code, values[2],
                       values[3], values[4]);
      check(fields == 7, $sformatf("divider table line not understood: %s", line));
      if (fields != 7)
        continue;
      for (int i = 0; i < 3; i++) begin
        if (name == corner_names[i]) begin
          divider_found[i]      = 1'b1;
          table_free_lowest[i]  = values[0];
          table_free_highest[i] = values[1];
          table_trim_count[i]   = code;
          table_step_counts[i]  = values[2];
          table_lock_low[i]     = values[3];
          table_lock_high[i]    = values[4];
        end
      end
    end
    $fclose(fd);
    for (int i = 0; i < 3; i++)
      check(divider_found[i], $sformatf("corner %s missing from %s", corner_names[i], divider_path));
  endtask

  // MODEL SETTINGS
  real  vdd = 1.8;
  real  vmid = 0.9;
  real  fast_ghz = 1.2;
  real  slow_ghz = 0.8;
  real  kvco = -0.6;
  real  free_ghz = 0.487;
  int   free_code = 16;
  real  free_low_ghz = 0.3;
  real  free_high_ghz = 0.7;
  real  lock_low_ghz = 0.9;
  real  lock_high_ghz = 1.1;
  real  drift_ghz = 0.0;
  logic halt = 1'b0;
  real  fmax_ghz = 1.68;
  real  mismatch = 0.0;
  real  pump_scale = 1.0;
  real  leak_a = 0.0;
  real  upset_ns = 0.0;
  logic upset = 1'b0;
  logic upset_armed = 1'b0;

  // VCO load bias after vco_en, one time constant fitted to the two count windows of a cold start
  // at ff on the release 0.2 circuits (1.201 against 1.263 GHz settled over 0.32 to 1.60 us, and
  // 2.7% low over the next window). The 0.13 MHz pole alone would leave the second window 1.3%
  // low, so the fit is the slower of the two and is used at every corner.
  real  settle_share = 0.0688;
  real  settle_us = 2.78;

  // A count reads floor(f_free x 128) for the divider's free rate in GHz
  localparam real COUNTS_PER_GHZ = 128.0;

  // VCO ends at vmid from the ends of the coverage, through the gain at the lock point.
  // SCALE slows every band, for cases that move the VCO away from the record.
  task automatic set_corner(input int index, input real scale);
    vdd       = table_vdd[index];
    vmid      = vdd / 2.0;
    kvco      = table_kvco[index];
    fast_ghz  = scale * (table_cover_high[index] + kvco * (vmid - 0.45));
    slow_ghz  = scale * (table_cover_low[index] - kvco * (vmid - 0.45));
    free_ghz  = table_free[index];
    free_code = table_trim[index];
    free_low_ghz  = table_free_lowest[index];
    free_high_ghz = table_free_highest[index];
    lock_low_ghz  = table_lock_low[index];
    lock_high_ghz = table_lock_high[index];
    drift_ghz     = 0.0;
    fmax_ghz  = table_fmax[index];
    mismatch  = table_mismatch[index];
    pump_scale = 1.0;
    leak_a     = 0.0;
    $display("  corner %s: vdd %.2f V, band 0 %.4f GHz and band 31 %.4f GHz at vmid, Kvco %.4f GHz/V, free rate %.4f GHz at trim %0d",
             corner_names[index], vdd, fast_ghz, slow_ghz, kvco, free_ghz, free_code);
  endtask

  function automatic real band_ghz(input int code);
    return 1.0 / (1.0 / fast_ghz + (1.0 / slow_ghz - 1.0 / fast_ghz) * real'(code) / 31.0);
  endfunction

  function automatic real trim_ghz(input int code);
    if (code <= free_code)
      return free_code == 0 ? free_ghz : free_low_ghz + (free_ghz - free_low_ghz) * real'(code) / real'(free_code);
    return free_ghz + (free_high_ghz - free_ghz) * real'(code - free_code) / real'(31 - free_code);
  endfunction

  // Free rate by code with the same step at every code, through COUNTS at CODE
  task automatic set_trim_line(input int code, input real counts, input real step_counts);
    free_code     = code;
    free_ghz      = counts / COUNTS_PER_GHZ;
    free_low_ghz  = (counts - step_counts * real'(code)) / COUNTS_PER_GHZ;
    free_high_ghz = (counts + step_counts * real'(31 - code)) / COUNTS_PER_GHZ;
  endtask

  // CLOCK
  logic ref_clk = 1'b0;

  always #10 ref_clk = !ref_clk;

  // LOGIC AND BLOCK MODELS
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       standby = 1'b0;
  logic       auto_relock = 1'b0;
  logic       spread_en = 1'b0;
  logic [7:0] step = 8'd66;
  logic [1:0] pump = 2'd2;
  logic       div_clk;
  logic       up;
  logic       dn;
  logic       bias_en, vco_en, ilfd_en, scl_en, out_en, cp_en, pfd_rst, preset, boost, mmd_run;
  logic [1:0] isel;
  logic [4:0] band;
  logic [4:0] trim;
  logic [2:0] p_next;
  logic       lock, loss_of_lock, cal_fail;
  logic [3:0] state;
  logic [1:0] attempts;
  real        f_vco;
  real        f_ilfd;
  real        vctl;
  real        i_pump;
  logic       ilfd_locked;
  int         ilfd_violations;
  int         mmd_violations;
  int         pump_violations;

  logic_harness u_harness (.*, .div_clk_in(1'b0), .up_in(1'b0), .dn_in(1'b0));

  // Assertions failed since the case began
  int violation_base = 0;

  function automatic int violations();
    return ilfd_violations + mmd_violations + pump_violations - violation_base;
  endfunction

  // VCO cycles, integrated exactly between changes of its frequency
  real     vco_cycles = 0.0;
  real     vco_last_ghz = 0.0;
  realtime vco_last_at = 0;

  always @(f_vco) begin
    vco_cycles   += vco_last_ghz * ($realtime - vco_last_at);
    vco_last_at  = $realtime;
    vco_last_ghz = f_vco;
  end

  function automatic real vco_cycles_now();
    return vco_cycles + vco_last_ghz * ($realtime - vco_last_at);
  endfunction

  // MONITORS
  // Counted from the start of each case
  int      lock_rises;
  realtime lock_at;
  realtime start_at;
  int      false_locks;
  int      unlocked_count_good;
  int      unlocked_cycles;
  int      highest_band;
  int      lowest_band;
  int      bias_hazards;
  logic    lock_last;

  task automatic clear_monitors();
    lock_rises          = 0;
    lock_at             = 0;
    start_at            = $realtime;
    false_locks         = 0;
    unlocked_count_good = 0;
    unlocked_cycles     = 0;
    highest_band        = -1;
    lowest_band         = 32;
    bias_hazards        = 0;
    lock_last           = 1'b0;
    violation_base      = ilfd_violations + mmd_violations + pump_violations;
  endtask

  always @(posedge ref_clk) begin
    if (rst_n) begin
      if (lock && !lock_last) begin
        lock_rises++;
        if (lock_rises == 1)
          lock_at = $realtime;
      end
      lock_last = lock;

      // R3: lock must never stand while the divider is out of lock
      if (lock && !ilfd_locked)
        false_locks++;
      if (u_harness.u_logic.detect_run && !ilfd_locked) begin
        unlocked_cycles++;
        if (u_harness.u_logic.u_lock.count_good)
          unlocked_count_good++;
      end

      if (state == 4'd3) begin
        if (int'(band) > highest_band) highest_band = int'(band);
        if (int'(band) < lowest_band) lowest_band = int'(band);
      end

      if (!bias_en && (vco_en || ilfd_en || scl_en || out_en || cp_en))
        bias_hazards++;
    end
  end

  // The MMD may run only on a divider on for 16 edges (320 ns, twice the slowest start of the
  // divide-by-2 seen, at ss and 125 C), and the divider may stop only three edges after the MMD,
  // which finishes its cycle after run falls
  int divider_on_edges = 0;
  int run_off_edges = 3;

  always @(posedge ref_clk) begin
    if (rst_n) begin
      if (mmd_run && divider_on_edges < 16)
        order_hazards++;
      if (!(ilfd_en && scl_en) && run_off_edges < 3)
        order_hazards++;
    end
    divider_on_edges = ilfd_en && scl_en ? (divider_on_edges < 16 ? divider_on_edges + 1 : 16) : 0;
    run_off_edges    = mmd_run ? 0 : (run_off_edges < 3 ? run_off_edges + 1 : 3);
  end

  // TRIM VERIFY
  // With verify_counts set, the divider's free rate drifts when the verify starts, so that its
  // count reads exactly verify_counts, and drifts back when a search starts again. Every verify
  // count read is kept.
  localparam logic [1:0] TRIM_VERIFY = 2'd2;
  localparam logic [1:0] TRIM_SEARCH = 2'd1;
  int verify_counts = 0;
  int verify_reads[$];

  always @(posedge ref_clk) begin
    #1;
    if (verify_counts > 0 && u_harness.u_logic.u_trim.phase == TRIM_SEARCH)
      drift_ghz = 0.0;
    if (verify_counts > 0 && u_harness.u_logic.u_trim.phase == TRIM_VERIFY)
      drift_ghz = (real'(verify_counts) + 0.5) / COUNTS_PER_GHZ - trim_ghz(int'(trim));
  end

  always @(posedge ref_clk)
    if (u_harness.u_logic.u_trim.done)
      verify_reads.push_back(int'(u_harness.u_logic.u_trim.result));

  // Band search start and its first count after vco_en rises
  realtime vco_rise;
  realtime band_first_start;
  int      band_first_count;

  always @(posedge vco_en) begin
    vco_rise = $realtime;
    band_first_start = 0;
    band_first_count = -1;
  end

  always @(posedge ref_clk) begin
    if (u_harness.u_logic.band_start && band_first_start == 0)
      band_first_start = $realtime;
    if (u_harness.u_logic.u_band.window_done && band_first_count < 0)
      band_first_count = int'(u_harness.u_logic.u_band.result);
  end

  // R3 stand-in: the first detector pulse after the close knocks the divider out
  always @(posedge up or posedge dn) begin
    if (upset_armed && cp_en) begin
      upset_armed = 1'b0;
      upset = 1'b1;
      #1 upset = 1'b0;
    end
  end

  // Loop close timing
  realtime mmd_start;
  realtime detector_release;
  realtime first_ref;
  realtime first_div;
  realtime first_pulse;
  logic    pulse_seen;
  logic    ilfd_lost_at_close;

  always @(posedge mmd_run) mmd_start = $realtime;

  always @(negedge pfd_rst) begin
    detector_release   = $realtime;
    first_ref          = 0;
    first_div          = 0;
    pulse_seen         = 1'b0;
    first_pulse        = 0;
    ilfd_lost_at_close = 1'b0;
    @(posedge ref_clk) first_ref = $realtime;
  end

  always @(posedge div_clk)
    if (!pfd_rst && first_div == 0)
      first_div = $realtime;

  always @(posedge up or posedge dn) begin
    realtime rise;
    if (!pfd_rst && !pulse_seen) begin
      pulse_seen = 1'b1;
      rise = $realtime;
      wait (!up && !dn);
      first_pulse = $realtime - rise;
    end
  end

  always @(negedge ilfd_locked)
    if (!pfd_rst && $realtime - detector_release < 2000.0)
      ilfd_lost_at_close = 1'b1;

  // Spread monitor on the falling div_clk edge, after the logic has moved
  logic [19:0] last_fraction = TOP;
  logic        last_active = 1'b0;
  int          spread_starts;
  int          spread_stops;
  int          starts_off_top;
  int          stops_off_top;
  logic [19:0] lowest_fraction;

  always @(negedge div_clk) begin
    if (u_harness.u_logic.u_spread.active && !last_active) begin
      spread_starts++;
      if (last_fraction != TOP)
        starts_off_top++;
    end
    if (!u_harness.u_logic.u_spread.active && last_active) begin
      spread_stops++;
      if (u_harness.u_logic.u_spread.fraction != TOP || p_next != 3'd2)
        stops_off_top++;
    end
    if (u_harness.u_logic.u_spread.fraction < lowest_fraction)
      lowest_fraction = u_harness.u_logic.u_spread.fraction;
    last_fraction = u_harness.u_logic.u_spread.fraction;
    last_active   = u_harness.u_logic.u_spread.active;
  end

  // HELPERS
  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  task automatic power_down();
    @(posedge ref_clk);
    #1 enable = 1'b0;
    spread_en = 1'b0;
    auto_relock = 1'b0;
    step = 8'd66;
    cycles(5);
    rst_n = 1'b0;
    cycles(5);
  endtask

  task automatic power_up();
    rst_n = 1'b1;
    cycles(3);
    clear_monitors();
    @(posedge ref_clk);
    #1 enable = 1'b1;
    start_at = $realtime;
  endtask

  // Run until lock, cal_fail or the limit
  task automatic run_until_settled(input int limit_us);
    int waited;
    waited = 0;
    while (!lock && !cal_fail && waited < limit_us * 50) begin
      @(posedge ref_clk);
      waited++;
    end
    #1;
  endtask

  task automatic wait_spread(input int limit);
    int waited;
    waited = 0;
    while (!u_harness.u_logic.u_spread.active && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    check(u_harness.u_logic.u_spread.active, "spread never started");
  endtask

  // Mean VCO frequency over a number of reference cycles. Samples at the reference
  // edge would catch every detector pulse's kick on vctl, so the cycles are integrated.
  task automatic mean_frequency(input int count, output real mean);
    real     first;
    realtime began;
    @(posedge ref_clk);
    first = vco_cycles_now();
    began = $realtime;
    repeat (count) @(posedge ref_clk);
    mean = (vco_cycles_now() - first) / ($realtime - began);
  endtask

  // Common checks of a cold start that should lock
  task automatic check_cold_start(input int index);
    real mean;
    real lock_us;
    int  earlier;
    lock_us = (lock_at - start_at) / 1000.0;
    check(lock, "no lock");
    check(!cal_fail, "cal_fail set");
    check(attempts == 2'd1, $sformatf("%0d attempts", attempts));
    check(lock_at > 0 && lock_us <= 30.0, $sformatf("lock after %.2f us, over 30 us", lock_us));
    check(int'(trim) >= table_trim[index] - 1 && int'(trim) <= table_trim[index] + 1,
          $sformatf("trim %0d, more than one step from the ilfd bench's %0d", trim, table_trim[index]));
    check(band_ghz(int'(band)) >= 1.0 || band == 5'd0,
          $sformatf("band %0d is under 1.0 GHz at vmid", band));
    check(band == 5'd31 || band_ghz(int'(band) + 1) < 1.0,
          $sformatf("band %0d + 1 still reaches 1.0 GHz at vmid", band));
    check(highest_band <= 16 || lowest_band >= 16,
          $sformatf("band search visited codes %0d to %0d, both sides of 16", lowest_band, highest_band));
    earlier = violations();
    mean_frequency(250, mean);
    check(mean > 0.999 && mean < 1.001, $sformatf("output %.5f GHz after lock", mean));
    check(lock && !loss_of_lock, "lock not held for 5 us");
    check(violations() == earlier && violations() == 0, $sformatf("%0d model assertions failed", violations()));
    check(bias_hazards == 0, "a block enabled without the bias");
    check(false_locks == 0, "lock reported with the divider out of lock");
    $display("  lock after %.2f us, trim %0d (%.4f GHz free), band %0d (%.4f GHz at vmid), vctl %.3f V, output %.5f GHz",
             lock_us, trim, trim_ghz(int'(trim)), band, band_ghz(int'(band)), vctl, mean);
  endtask

  // LOCK DETECT ALONE
  // A second lock_detect sees the detector model driven by a divider clock with
  // edges moved by hand.
  logic       ld_div = 1'b0;
  logic       ld_run = 1'b0;
  logic       ld_rst_n = 1'b0;
  logic       ld_up;
  logic       ld_dn;
  logic [7:0] ld_count;
  logic       ld_lock;
  logic       ld_loss;
  real        ld_i;
  int         ld_violations;
  real        ld_period = 20.0;
  real        ld_offset = 0.0;
  realtime    ld_base;
  int         ld_losses = 0;
  int         ld_cycle = 0;

  initial begin
    @(posedge ref_clk);
    ld_base = $realtime + 0.05;
    forever begin
      #(ld_base + ld_offset - $realtime);
      ld_div = 1'b1;
      #(ld_period / 2.0);
      ld_div = 1'b0;
      ld_base = ld_base + ld_period;
    end
  end

  pfd_pump_model u_ld_pfd (
    .ref_clk    (ref_clk),
    .div_clk    (ld_div),
    .pfd_rst    (!ld_run),
    .cp_en      (1'b0),
    .isel       (2'd2),
    .mismatch   (0.0),
    .leak_a     (0.0),
    .scale      (1.0),
    .vctl       (0.9),
    .vdd        (1.8),
    .up         (ld_up),
    .dn         (ld_dn),
    .i_out      (ld_i),
    .violations (ld_violations)
  );

  div_count u_ld_count (
    .div_clk   (ld_div),
    .ref_clk   (ref_clk),
    .rst_n     (ld_rst_n),
    .ref_rst_n (ld_rst_n),
    .count     (ld_count)
  );

  lock_detect u_ld (
    .clk   (ref_clk),
    .rst_n (ld_rst_n),
    .run   (ld_run),
    .up    (ld_up),
    .dn    (ld_dn),
    .count (ld_count),
    .lock  (ld_lock),
    .loss  (ld_loss)
  );

  always @(posedge ref_clk) begin
    ld_cycle++;
    if (ld_rst_n && ld_loss)
      ld_losses++;
  end

  // Move the next divider edge by OFFSET ns, COUNT times, SPACING cycles apart
  task automatic move_edges(input real offset, input int count, input int spacing);
    repeat (count) begin
      @(posedge ld_div);
      #1 ld_offset = offset;
      @(posedge ld_div);
      #1 ld_offset = 0.0;
      repeat (spacing - 1) @(posedge ld_div);
    end
  endtask

  task automatic ld_wait_lock(input int limit, output int waited);
    waited = 0;
    while (!ld_lock && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
    #1;
  endtask

  // CASES
  task automatic cold_start(input int index);
    begin_case($sformatf("cold_%s", corner_names[index]),
               "cold start to lock within 30 us in one attempt, trim within one step of the ilfd bench, band the last at or above 1.0 GHz, output at 1.0 GHz, no model assertion");
    set_corner(index, 1.0);
    check(table_step_counts[index] <= 4.0,
          $sformatf("the ilfd bench's largest trim step is %.2f counts, over the 4 that the verify allows for",
                    table_step_counts[index]));
    power_up();
    run_until_settled(60);
    check_cold_start(index);
    power_down();
    end_case();
  endtask

  task automatic band_search_ss();
    begin_case("band_search_ss",
               "R4: at ss with every band 18% slower, band 0 is under 1.0 GHz at vmid; the search ends at code 0, visits no code above 16, and its verifying count lies in the pull-in window, so the loop locks without cal_fail");
    set_corner(1, 0.82);
    check(band_ghz(0) < 1.0, $sformatf("case set-up: band 0 is %.4f GHz at vmid", band_ghz(0)));
    power_up();
    run_until_settled(60);
    check(band == 5'd0, $sformatf("search ended at band %0d", band));
    check(highest_band <= 16, $sformatf("search visited band %0d", highest_band));
    check(lock && !cal_fail && attempts == 2'd1, $sformatf("lock %0d, cal_fail %0d, %0d attempts", lock, cal_fail, attempts));
    check(vctl < vmid && vctl > 0.45, $sformatf("vctl %.3f V not pulled below vmid inside the pump's range", vctl));
    check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    $display("  band %0d (%.4f GHz at vmid), lock after %.2f us at vctl %.3f V", band, band_ghz(int'(band)),
             (lock_at - start_at) / 1000.0, vctl);
    power_down();
    end_case();
  endtask

  task automatic cal_fail_case();
    realtime took;
    begin_case("cal_fail",
               "no band reaches 1.0 GHz (ss, every band at 0.65 of the record): each band verification fails, cal_fail after exactly three attempts, never lock, VCO, MMD and pump stopped");
    set_corner(1, 0.65);
    check(band_ghz(0) - kvco * (vmid - 0.45) < 1.0, "case set-up: band 0 reaches 1.0 GHz");
    power_up();
    run_until_settled(200);
    took = $realtime - start_at;
    check(cal_fail, "no cal_fail");
    check(attempts == 2'd3, $sformatf("cal_fail after %0d attempts", attempts));
    check(lock_rises == 0, "lock reported");
    cycles(2);
    check(!vco_en && !mmd_run && !cp_en && pfd_rst && state == 4'd8, "loop not stopped after cal_fail");
    check(took < 80000.0, $sformatf("cal_fail after %.1f us", took / 1000.0));
    $display("  cal_fail after %.2f us, band %0d", took / 1000.0, band);
    power_down();
    end_case();
  endtask

  task automatic divider_drop();
    int rerun_attempts;
    begin_case("divider_drop",
               "R3: the first detector pulse after the close knocks the divider out for 10.5 us, past the lock timeout; lock is never reported while the divider is out of lock though the count rule alone passes, the timeout reruns and the second attempt locks");
    set_corner(0, 1.0);
    // The divider's measured lock range is wide enough that it locks again after a short upset,
    // so the upset itself outlasts the attempt.
    upset_ns = 10500.0;
    upset_armed = 1'b1;
    power_up();
    run_until_settled(80);
    rerun_attempts = int'(attempts);
    check(false_locks == 0, $sformatf("lock reported in %0d cycles with the divider out of lock", false_locks));
    check(unlocked_count_good > 0, "case set-up: the count rule never passed while the divider was out of lock");
    check(lock && !cal_fail && rerun_attempts == 2, $sformatf("lock %0d, cal_fail %0d after %0d attempts", lock,
          cal_fail, rerun_attempts));
    $display("  divider out of lock for %0d detector cycles, the count rule passed in %0d of them; lock on attempt %0d after %.2f us",
             unlocked_cycles, unlocked_count_good, rerun_attempts, (lock_at - start_at) / 1000.0);
    $display("  %0d model assertions failed, as the divider and vctl leave their ranges here", violations());
    upset_armed = 1'b0;
    upset_ns = 0.0;
    power_down();
    end_case();
  endtask

  task automatic no_lock();
    realtime took;
    begin_case("no_lock",
               "R5: a pump stuck sinking its full current drives vctl to the rail, so lock never comes; three lock timeouts of 10 us, then cal_fail, and lock is never reported");
    set_corner(0, 1.0);
    power_up();
    // The stuck current only matters once the preset lets go
    fork
      begin
        wait (cp_en);
        leak_a = -50.0e-6;
      end
    join_none
    run_until_settled(200);
    took = $realtime - start_at;
    check(cal_fail && attempts == 2'd3, $sformatf("cal_fail %0d after %0d attempts", cal_fail, attempts));
    check(lock_rises == 0 && false_locks == 0, "lock reported");
    check(took > 3.0 * 10000.0 && took < 120000.0, $sformatf("cal_fail after %.1f us", took / 1000.0));
    $display("  cal_fail after %.2f us; the count rule passed in %0d of %0d cycles with the divider out of lock",
             took / 1000.0, unlocked_count_good, unlocked_cycles);
    leak_a = 0.0;
    power_down();
    end_case();
  endtask

  task automatic release_case();
    real gap;
    begin_case("detector_release",
               "S2: the MMD starts on a rising ref_clk edge and detector and pump are released on the next falling edge, so the first ref_clk and div_clk edges compared are neighbours (under 10 ns apart), the first pulse is under 5 ns and the divider stays in lock");
    set_corner(0, 1.0);
    power_up();
    run_until_settled(60);
    gap = first_div - first_ref;
    check(detector_release - mmd_start > 9.9 && detector_release - mmd_start < 10.1,
          $sformatf("detector released %.2f ns after the MMD started", detector_release - mmd_start));
    check(first_ref > 0 && first_div > 0 && gap < 10.0 && gap > -10.0,
          $sformatf("first edges compared are %.2f ns apart", gap));
    check(pulse_seen && first_pulse < 5.0, $sformatf("first detector pulse %.2f ns", first_pulse));
    check(!ilfd_lost_at_close, "divider dropped out of lock after the close");
    check(lock, "no lock");
    $display("  MMD start to release %.2f ns, first div_clk edge %.2f ns after the first ref_clk edge, first pulse %.2f ns",
             detector_release - mmd_start, gap, first_pulse);
    power_down();
    end_case();
  endtask

  task automatic lock_window();
    int waited;
    begin_case("lock_window",
               "lock after 64 clean cycles; divider edges 4 ns early or late stay clean, 6 ns early (dn) or late (up) are errors, three errors in 16 cycles keep lock and four lose it, for both signs");
    ld_rst_n = 1'b1;
    cycles(3);
    ld_run = 1'b1;
    ld_losses = 0;
    ld_wait_lock(200, waited);
    check(ld_lock && waited >= 64 && waited <= 110, $sformatf("lock after %0d cycles", waited));

    move_edges(-4.0, 8, 2);
    move_edges(4.0, 8, 2);
    check(ld_lock && ld_losses == 0, "edges moved 4 ns broke lock");

    move_edges(-6.0, 3, 5);
    cycles(20);
    move_edges(6.0, 3, 5);
    cycles(20);
    check(ld_lock && ld_losses == 0, "three errors in 16 cycles broke lock");

    move_edges(-6.0, 4, 3);
    cycles(3);
    check(!ld_lock && ld_losses == 1, "four early edges in 16 cycles kept lock");
    ld_wait_lock(200, waited);
    check(ld_lock, "no relock after the early edges");

    move_edges(6.0, 4, 3);
    cycles(3);
    check(!ld_lock && ld_losses == 2, "four late edges in 16 cycles kept lock");
    ld_wait_lock(200, waited);
    check(ld_lock, "no relock after the late edges");
    ld_run = 1'b0;
    end_case();
  endtask

  task automatic lock_slip(input real share);
    int waited;
    int count_good;
    int relocks;
    begin_case(share > 0.0 ? "slip_slow" : "slip_fast",
               $sformatf("a divider %s by 1%% from lock is lost within 40 cycles and not locked again in 300, while the count rule alone still passes",
                         share > 0.0 ? "slow" : "fast"));
    ld_run = 1'b1;
    ld_wait_lock(200, waited);
    check(ld_lock, "no lock before the slip");
    ld_losses = 0;
    @(posedge ld_div);
    #1 ld_period = 20.0 * (1.0 + share);
    waited = 0;
    count_good = 0;
    while (ld_lock && waited < 100) begin
      @(posedge ref_clk);
      waited++;
    end
    check(!ld_lock && waited <= 40, $sformatf("lock lost after %0d cycles", waited));
    relocks = 0;
    repeat (300) begin
      @(posedge ref_clk);
      if (ld_lock) relocks++;
      if (u_ld.count_good) count_good++;
    end
    check(relocks == 0, "lock reported while slipping");
    check(count_good > 0, "case set-up: count rule never passed while slipping");
    $display("  lock lost %0d cycles after the slip began; count rule passed in %0d of 300 cycles after", waited,
             count_good);
    ld_run = 1'b0;
    ld_period = 20.0;
    cycles(5);
    // Back on the reference grid
    @(posedge ref_clk);
    ld_base = $realtime + 20.05;
    cycles(3);
    end_case();
  endtask

  task automatic spread_top();
    real  mean;
    int   waited;
    logic held;
    begin_case("spread_top",
               "spread on starts at the triangle top; lock holds over a full period with a mean output within 0.05% of 0.99748 GHz; spread off requested mid-period is taken at the top and lock holds");
    set_corner(0, 1.0);
    power_up();
    run_until_settled(60);
    check(lock, "no lock before the spread");
    spread_starts = 0;
    spread_stops = 0;
    starts_off_top = 0;
    stops_off_top = 0;
    lowest_fraction = TOP;
    @(posedge ref_clk);
    #1 spread_en = 1'b1;
    wait_spread(100);
    cycles(10);
    mean_frequency(1600, mean);
    check(mean > 0.99748 * 0.9995 && mean < 0.99748 * 1.0005, $sformatf("mean output %.5f GHz over a period", mean));
    check(lowest_fraction == TOP - 20'd52800, $sformatf("depth %0d LSB, expected 52800", TOP - lowest_fraction));
    cycles(400);
    @(posedge ref_clk);
    #1 spread_en = 1'b0;
    waited = 0;
    while (u_harness.u_logic.u_spread.active && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(!u_harness.u_logic.u_spread.active, "spread never stopped");
    cycles(100);
    held = lock && !loss_of_lock;
    check(spread_starts == 1 && starts_off_top == 0, $sformatf("%0d starts, %0d away from the top", spread_starts, starts_off_top));
    check(spread_stops == 1 && stops_off_top == 0, $sformatf("%0d stops, %0d away from the top", spread_stops, stops_off_top));
    check(held, "lock lost during the spread");
    check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    $display("  mean output %.5f GHz over a period, stop taken %0d reference cycles after the request", mean, waited);
    power_down();
    end_case();
  endtask

  task automatic step_with_enable();
    begin_case("step_with_enable",
               "V12: a step of 100 written in the same reference cycle as spread_en sets the first period's depth to 800 x 100 LSB, and lock holds");
    set_corner(0, 1.0);
    power_up();
    run_until_settled(60);
    check(lock, "no lock before the spread");
    lowest_fraction = TOP;
    @(posedge ref_clk);
    #1 spread_en = 1'b1;
    step = 8'd100;
    wait_spread(100);
    cycles(1650);
    check(lowest_fraction == TOP - 20'd80000, $sformatf("depth %0d LSB, expected 80000", TOP - lowest_fraction));
    check(lock && !loss_of_lock, "lock lost during the spread");
    $display("  depth %0d LSB with the step written with the enable", TOP - lowest_fraction);
    power_down();
    end_case();
  endtask

  task automatic relock();
    int      waited;
    int      lost;
    logic    band_rerun;
    logic    trim_rerun;
    begin_case("relock",
               "with auto_relock set, a divider knocked out of lock for 2 us after lock loses lock within 40 cycles, sets loss_of_lock, reruns from the band search (not the trim) and locks again without cal_fail");
    set_corner(0, 1.0);
    auto_relock = 1'b1;
    power_up();
    run_until_settled(60);
    check(lock, "no first lock");
    upset_ns = 2000.0;
    @(posedge ref_clk);
    #1 upset = 1'b1;
    #1 upset = 1'b0;
    waited = 0;
    while (lock && waited < 100) begin
      @(posedge ref_clk);
      waited++;
    end
    check(!lock && waited <= 40, $sformatf("lock lost %0d cycles after the divider dropped out", waited));
    lost = waited;
    waited = 0;
    band_rerun = 1'b0;
    trim_rerun = 1'b0;
    while (!(band_rerun && lock) && waited < 50 * 50) begin
      @(posedge ref_clk);
      if (state == 4'd3) band_rerun = 1'b1;
      if (state == 4'd2) trim_rerun = 1'b1;
      waited++;
    end
    #1;
    check(loss_of_lock, "loss_of_lock not set");
    check(band_rerun && !trim_rerun, $sformatf("band search rerun %0d, trim search rerun %0d", band_rerun, trim_rerun));
    check(lock && !cal_fail && attempts == 2'd1, $sformatf("lock %0d, cal_fail %0d, %0d attempts after the loss",
          lock, cal_fail, attempts));
    $display("  lock lost %0d cycles after the upset and regained %.2f us after the loss", lost, real'(waited) * 0.02);
    upset_ns = 0.0;
    power_down();
    end_case();
  endtask

  task automatic standby_case();
    logic [4:0] kept_trim;
    logic [4:0] kept_band;
    begin_case("standby",
               "standby after lock stops the VCO, divider, converters, MMD and pump, keeps the bias and both codes; leaving it reruns from the trim search and locks again");
    set_corner(0, 1.0);
    power_up();
    run_until_settled(60);
    check(lock, "no lock before standby");
    kept_trim = trim;
    kept_band = band;
    @(posedge ref_clk);
    #1 standby = 1'b1;
    cycles(20);
    check(state == 4'd7 && bias_en && !vco_en && !ilfd_en && !scl_en && !out_en && !mmd_run && !cp_en && pfd_rst,
          "standby controls wrong");
    check(trim == kept_trim && band == kept_band, "codes not kept in standby");
    check(!lock, "lock reported in standby");
    standby = 1'b0;
    cycles(2);
    check(state == 4'd2, $sformatf("standby left to state %0d, not the trim search", state));
    lock_at = 0;
    lock_rises = 0;
    start_at = $realtime;
    run_until_settled(60);
    check(lock && attempts == 2'd1 && !cal_fail, "no lock after standby");
    check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    $display("  lock %.2f us after leaving standby", (lock_at - start_at) / 1000.0);
    power_down();
    end_case();
  endtask

  task automatic trim_step_case();
    begin_case("trim_step_4",
               "W1: a divider with the largest trim step, 4 counts a code, and code 16 just over the target (64.02 counts): the search leaves code 15 or 16, the verify reads 59 to 64 and accepts it, and the loop locks in one attempt");
    set_corner(0, 1.0);
    set_trim_line(16, 64.02, 4.0);
    verify_reads.delete();
    power_up();
    run_until_settled(60);
    check(trim == 5'd15 || trim == 5'd16, $sformatf("trim %0d", trim));
    check(verify_reads.size() == 1 && verify_reads[0] >= 59 && verify_reads[0] <= 64,
          $sformatf("%0d verify counts, the first %0d", verify_reads.size(), verify_reads.size() > 0 ? verify_reads[0] : -1));
    check(lock && !cal_fail && attempts == 2'd1, $sformatf("lock %0d, cal_fail %0d, %0d attempts", lock, cal_fail, attempts));
    check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    $display("  trim %0d (%.2f counts), verify count %0d, lock after %.2f us", trim, trim_ghz(int'(trim)) * COUNTS_PER_GHZ,
             verify_reads.size() > 0 ? verify_reads[0] : -1, (lock_at - start_at) / 1000.0);
    power_down();
    end_case();
  endtask

  // The free rate drifts between the search and the verify so that the verify reads COUNTS
  task automatic verify_edge(input int counts, input logic accept);
    logic  band_seen;
    int    waited;
    string reads;
    string outcome;
    begin_case($sformatf("verify_%0d", counts),
               accept ? $sformatf("W1: a verify count of %0d (target %s) is accepted, and the loop locks in one attempt",
                                  counts, counts < 64 ? "- 5" : "+ 1")
                      : $sformatf("W1: a verify count of %0d (target %s) is refused in each of three attempts, then cal_fail, and lock is never reported",
                                  counts, counts < 64 ? "- 6" : "+ 2"));
    set_corner(0, 1.0);
    verify_reads.delete();
    verify_counts = counts;
    power_up();
    band_seen = 1'b0;
    waited = 0;
    while (!lock && !cal_fail && waited < 100 * 50) begin
      @(posedge ref_clk);
      if (state == 4'd3) band_seen = 1'b1;
      waited++;
    end
    #1;
    if (accept) begin
      check(verify_reads.size() == 1 && verify_reads[0] == counts,
            $sformatf("%0d verify counts, the first %0d", verify_reads.size(), verify_reads.size() > 0 ? verify_reads[0] : -1));
      check(lock && !cal_fail && attempts == 2'd1, $sformatf("lock %0d, cal_fail %0d, %0d attempts", lock, cal_fail, attempts));
      check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    end else begin
      check(verify_reads.size() == 3, $sformatf("%0d verify counts, not 3", verify_reads.size()));
      foreach (verify_reads[i])
        check(verify_reads[i] == counts, $sformatf("verify %0d read %0d", i + 1, verify_reads[i]));
      check(cal_fail && attempts == 2'd3, $sformatf("cal_fail %0d after %0d attempts", cal_fail, attempts));
      check(!band_seen, "band search run after a refused verify");
      check(lock_rises == 0, "lock reported");
      cycles(2);
      check(!vco_en && !mmd_run && !cp_en && pfd_rst && state == 4'd8, "loop not stopped after cal_fail");
    end
    reads = "";
    foreach (verify_reads[i])
      reads = {reads, $sformatf(" %0d", verify_reads[i])};
    outcome = lock ? "lock" : cal_fail ? "cal_fail" : "neither";
    $display("  verify counts%s, trim %0d, %s after %.2f us", reads, trim, outcome, ($realtime - start_at) / 1000.0);
    verify_counts = 0;
    drift_ghz = 0.0;
    power_down();
    end_case();
  endtask

  task automatic old_step_case();
    begin_case("sample_4_old_step",
               "W1: the release 0.2 ilfd bench's tt sample 4 on the old step (code 5 at 59 counts, code 6 at 65): the search leaves code 5, the verify reads 59 and accepts it, and the loop locks in one attempt");
    set_corner(0, 1.0);
    set_trim_line(5, 59.5, 6.0);
    verify_reads.delete();
    power_up();
    run_until_settled(60);
    check(trim == 5'd5, $sformatf("trim %0d", trim));
    check(verify_reads.size() == 1 && verify_reads[0] == 59,
          $sformatf("%0d verify counts, the first %0d", verify_reads.size(), verify_reads.size() > 0 ? verify_reads[0] : -1));
    check(lock && !cal_fail && attempts == 2'd1, $sformatf("lock %0d, cal_fail %0d, %0d attempts", lock, cal_fail, attempts));
    check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    $display("  trim %0d, verify count %0d, lock after %.2f us", trim, verify_reads.size() > 0 ? verify_reads[0] : -1,
             (lock_at - start_at) / 1000.0);
    power_down();
    end_case();
  endtask

  task automatic divider_stop();
    int waited;
    int lock_lost;
    begin_case("divider_stop",
               "W5: the divide-by-2 stops in lock, so div_clk stops; loss_of_lock rises within 40 reference cycles and lock falls");
    set_corner(0, 1.0);
    power_up();
    run_until_settled(60);
    check(lock, "no lock before the stop");
    cycles(17);
    halt = 1'b1;
    waited = 0;
    lock_lost = -1;
    while (!loss_of_lock && waited < 200) begin
      @(posedge ref_clk);
      waited++;
      if (!lock && lock_lost < 0) lock_lost = waited;
    end
    #1;
    check(loss_of_lock && waited <= 40, $sformatf("loss_of_lock %0d after %0d cycles", loss_of_lock, waited));
    check(!lock, "lock still reported");
    $display("  loss_of_lock %0d reference cycles after the stop, lock fell after %0d", waited, lock_lost);
    halt = 1'b0;
    power_down();
    end_case();
  endtask

  task automatic band_wait_ff();
    real scale;
    real unwaited;
    begin_case("band_wait_ff",
               "W6: cold start at ff with band 16 set 2.5% over 1.0 GHz at vmid and the VCO's load bias settling; the band search starts 4 us after vco_en, its first count keeps code 16, and it ends at the last band at or above 1.0 GHz");
    set_corner(2, 1.0);
    scale = 1.025 / band_ghz(16);
    set_corner(2, scale);
    // Mean rate missing over the first window, had it opened 0.32 us after vco_en
    unwaited = settle_share * settle_us / 1.28 * ($exp(-0.32 / settle_us) - $exp(-1.60 / settle_us));
    check(band_ghz(16) * (1.0 - unwaited) < 1.0,
          $sformatf("case set-up: band 16 would read %.4f GHz without the wait", band_ghz(16) * (1.0 - unwaited)));
    power_up();
    run_until_settled(60);
    check(band_first_start - vco_rise >= 4000.0, $sformatf("band search started %.2f us after vco_en",
          (band_first_start - vco_rise) / 1000.0));
    check(band_first_count >= 64, $sformatf("first band count %0d at code 16", band_first_count));
    check(band >= 5'd16 && band_ghz(int'(band)) >= 1.0 && (band == 5'd31 || band_ghz(int'(band) + 1) < 1.0),
          $sformatf("band %0d is not the last at or above 1.0 GHz at vmid", band));
    check(lock && !cal_fail && attempts == 2'd1, $sformatf("lock %0d, cal_fail %0d, %0d attempts", lock, cal_fail, attempts));
    check(violations() == 0, $sformatf("%0d model assertions failed", violations()));
    $display("  band search %.2f us after vco_en, first count %0d (%.4f GHz settled, %.4f GHz without the wait), band %0d, lock after %.2f us",
             (band_first_start - vco_rise) / 1000.0, band_first_count, band_ghz(16), band_ghz(16) * (1.0 - unwaited), band,
             (lock_at - start_at) / 1000.0);
    power_down();
    end_case();
  endtask

  // WATCHDOG
  // Every case waits with a limit, so this only catches a bench that hangs.
  initial begin
    #3.0ms;
    failures++;
    $display("FAIL %s: simulation limit of 3 ms reached", case_name);
    $display("failures = %0d", failures);
    $finish;
  end

  // SEQUENCE
  initial begin
    read_table();
    if (failures == 0) begin
      cycles(5);
      cold_start(0);
      cold_start(1);
      cold_start(2);
      band_search_ss();
      cal_fail_case();
      divider_drop();
      no_lock();
      release_case();
      lock_window();
      lock_slip(0.01);
      lock_slip(-0.01);
      spread_top();
      step_with_enable();
      relock();
      standby_case();
      trim_step_case();
      verify_edge(59, 1'b1);
      verify_edge(65, 1'b1);
      verify_edge(58, 1'b0);
      verify_edge(66, 1'b0);
      old_step_case();
      divider_stop();
      band_wait_ff();
    end

    $display("");
    foreach (summary[i])
      $display("%s", summary[i]);
    $display("%0d cases, %0d checks", summary.size(), checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
