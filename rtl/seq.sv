// Start-up and mode sequencer of the PLL, on ref_clk.
module seq #(
  parameter int SETTLE_CYCLES = 100,  // bias settle, 2 us
  parameter int CLOSE_CYCLES  = 4,    // boost off with the MMD held
  parameter int LOCK_TIMEOUT  = 500,  // 10 us from loop close
  parameter int ATTEMPTS      = 3,
  parameter int DIVIDER_START = 16,   // divide-by-2 start after ilfd_en, 320 ns
  parameter int VCO_SETTLE    = 200   // VCO load bias after vco_en, 4 us
) (
  input  logic       clk,             // ref_clk
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       auto_relock,
  input  logic       spread_en,

  input  logic       trim_done,
  input  logic       trim_ok,
  input  logic       band_done,
  input  logic       band_ok,
  input  logic       detect_lock,
  input  logic       detect_loss,
  input  logic       mmd_hold,        // a search restarting the MMD

  output logic       trim_start,
  output logic       trim_active,
  output logic       band_start,
  output logic       band_active,
  output logic       detect_run,

  output logic       bias_en,
  output logic       vco_en,
  output logic       ilfd_en,
  output logic       scl_en,
  output logic       out_en,
  output logic       boost,
  output logic       mmd_run,
  output logic       cp_en,
  output logic       pfd_rst,
  output logic       preset,
  output logic       spread_run,
  output logic       spread_rst_n,

  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_fail,
  output logic [3:0] state,
  output logic [1:0] attempts
);

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    BIAS    = 4'd1,
    TRIM    = 4'd2,
    BAND    = 4'd3,
    CLOSE   = 4'd4,
    ACQUIRE = 4'd5,
    RUN     = 4'd6,
    STANDBY = 4'd7,
    FAIL    = 4'd8
  } state_t;

  state_t     current;
  state_t     next;
  logic [9:0] timer;
  logic       start_trim;
  logic       start_band;
  logic       first_attempt;
  logic       retry;
  logic       failed;
  logic       loop_closed;
  logic       next_closed;
  logic       next_vco;
  logic       next_divider;
  logic [4:0] divider_age;      // reference cycles since ilfd_en rose, saturating
  logic       divider_ready;
  logic [1:0] run_history;      // mmd_run over the last two cycles
  logic       mmd_stopping;
  logic       trim_waiting;
  logic [7:0] vco_age;          // reference cycles since vco_en rose, saturating
  logic       vco_ready;
  logic       band_waiting;

  // NEXT STATE
  always_comb begin
    next          = current;
    start_trim    = 1'b0;
    start_band    = 1'b0;
    first_attempt = 1'b0;
    failed        = 1'b0;

    case (current)
      OFF:
        next = BIAS;

      // The settle always finishes, so standby never leaves the bias half settled
      BIAS:
        if (timer == 10'(SETTLE_CYCLES - 1)) begin
          if (standby) begin
            next = STANDBY;
          end else begin
            next          = TRIM;
            start_trim    = 1'b1;
            first_attempt = 1'b1;
          end
        end

      STANDBY:
        if (!standby) begin
          next          = TRIM;
          start_trim    = 1'b1;
          first_attempt = 1'b1;
        end

      TRIM:
        if (trim_done && trim_ok) begin
          next       = BAND;
          start_band = 1'b1;
        end else if (trim_done) begin
          failed = 1'b1;
        end

      BAND:
        if (band_done && band_ok)
          next = CLOSE;
        else if (band_done)
          failed = 1'b1;

      CLOSE:
        if (timer == 10'(CLOSE_CYCLES - 1))
          next = ACQUIRE;

      ACQUIRE:
        if (detect_lock)
          next = RUN;
        else if (timer == 10'(LOCK_TIMEOUT - 1))
          failed = 1'b1;

      RUN:
        if (detect_loss && auto_relock) begin
          next          = BAND;
          start_band    = 1'b1;
          first_attempt = 1'b1;
        end

      FAIL:
        next = FAIL;

      default:
        next = OFF;
    endcase

    // Failed attempts rerun from the trim search
    retry = 1'b0;
    if (failed && attempts == 2'(ATTEMPTS)) begin
      next = FAIL;
    end else if (failed) begin
      next       = TRIM;
      start_trim = 1'b1;
      start_band = 1'b0;
      retry      = 1'b1;
    end

    if (standby && current != OFF && current != BIAS && current != STANDBY && current != FAIL) begin
      next       = STANDBY;
      start_trim = 1'b0;
      start_band = 1'b0;
      retry      = 1'b0;
    end

    if (!enable) begin
      next          = OFF;
      start_trim    = 1'b0;
      start_band    = 1'b0;
      first_attempt = 1'b0;
      retry         = 1'b0;
    end
  end

  assign next_closed = next == ACQUIRE || next == RUN;
  assign next_vco    = next == BAND || next == CLOSE || next_closed;
  assign next_divider = next_vco || next == TRIM;

  // DIVIDER START AND STOP
  // ilfd_bias takes up to about 160 ns to settle after ilfd_en (ss, 125 C), and the divider's
  // first swings reach mmd_in as runt pulses, so mmd_run and the trim search wait DIVIDER_START
  // edges after ilfd_en. With run low the MMD still finishes its cycle (up to 46 ns), so the
  // divider, its converter and the VCO stay on for three edges after mmd_run falls.
  assign divider_ready = divider_age == 5'(DIVIDER_START);
  assign mmd_stopping  = mmd_run || |run_history;

  // VCO LOAD BIAS
  // vbp_fix settles through the replica's 0.13 MHz low-pass after vco_en rises, and the ring runs
  // slow until it has, so the band search starts VCO_SETTLE edges after vco_en. A relock finds
  // the VCO running and starts at once.
  assign vco_ready = vco_age == 8'(VCO_SETTLE);

  // STATE AND CONTROLS
  // Controls are decoded from the next state, so each changes on the edge that
  // enters its state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current      <= OFF;
      timer        <= '0;
      divider_age  <= '0;
      run_history  <= '0;
      trim_waiting <= 1'b0;
      vco_age      <= '0;
      band_waiting <= 1'b0;
      attempts     <= '0;
      trim_start   <= 1'b0;
      trim_active  <= 1'b0;
      band_start   <= 1'b0;
      band_active  <= 1'b0;
      detect_run   <= 1'b0;
      bias_en      <= 1'b0;
      vco_en       <= 1'b0;
      ilfd_en      <= 1'b0;
      scl_en       <= 1'b0;
      out_en       <= 1'b0;
      boost        <= 1'b0;
      mmd_run      <= 1'b0;
      spread_run   <= 1'b0;
      spread_rst_n <= 1'b0;
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      current <= next;

      if (next != current || start_trim || start_band)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      if (!enable)
        attempts <= '0;
      else if (first_attempt)
        attempts <= 2'd1;
      else if (retry)
        attempts <= attempts + 1'b1;

      trim_start   <= trim_waiting && divider_ready && next == TRIM;
      trim_waiting <= (start_trim || trim_waiting && !divider_ready) && next == TRIM;
      trim_active  <= next == TRIM;
      band_start   <= (start_band || band_waiting) && vco_ready && next == BAND;
      band_waiting <= (start_band || band_waiting) && !vco_ready && next == BAND;
      band_active  <= next == BAND;
      detect_run  <= next_closed;

      // The output converter runs with the VCO, so the band search sees its load
      bias_en <= next != OFF;
      vco_en  <= next_vco || vco_en && mmd_stopping;
      out_en  <= next_vco || vco_en && mmd_stopping;
      ilfd_en <= next_divider || mmd_stopping;
      scl_en  <= next_divider || mmd_stopping;
      boost   <= next == BAND;
      mmd_run <= (next_closed || (next == TRIM || next == BAND) && !mmd_hold) && divider_ready;

      run_history <= {run_history[0], mmd_run};
      if (!ilfd_en)
        divider_age <= '0;
      else if (!divider_ready)
        divider_age <= divider_age + 1'b1;

      if (!vco_en)
        vco_age <= '0;
      else if (!vco_ready)
        vco_age <= vco_age + 1'b1;

      spread_rst_n <= next == RUN;
      spread_run   <= next == RUN && spread_en;

      lock     <= next == RUN && detect_lock;
      cal_fail <= next == FAIL;

      if (!enable)
        loss_of_lock <= 1'b0;
      else if (current == RUN && detect_loss)
        loss_of_lock <= 1'b1;
    end
  end

  assign state = current;

  // LOOP CLOSE
  // The MMD starts on the rising edge that enters ACQUIRE and its first output edge
  // comes about one reference period later. Detector and pump are released on the
  // falling edge in between, so the first two edges compared are neighbours. These
  // flops make a half-cycle path from the state register (10 ns at 50 MHz).
  assign loop_closed = current == ACQUIRE || current == RUN;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cp_en   <= 1'b0;
      pfd_rst <= 1'b1;
      preset  <= 1'b0;
    end else begin
      cp_en   <= loop_closed;
      pfd_rst <= !loop_closed;
      preset  <= !loop_closed && current != OFF;
    end
  end

endmodule
