// Start-up, calibration, lock detection and spread control of the hazel-spread PLL.
module hazel_logic #(
  parameter int         TRIM_BITS = 5,
  parameter logic [7:0] PULL_LOW  = 8'd56,  // band pull-in window at vmid, counts
  parameter logic [7:0] PULL_HIGH = 8'd72
) (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       up,            // hazel_pll's up_mon, the detector's buffered copy of up
  input  logic       dn,            // hazel_pll's dn_mon
  input  logic       rst_n,

  // CONTROLS
  input  logic       enable,
  input  logic       standby,
  input  logic       auto_relock,
  input  logic       spread_en,
  input  logic [7:0] step,
  input  logic [1:0] pump,
  input  logic       trim_override,
  input  logic [TRIM_BITS-1:0] trim_code,
  input  logic [7:0] target_count,
  input  logic       band_override,
  input  logic [4:0] band_code,

  // ANALOG CONTROLS
  output logic       bias_en,
  output logic       vco_en,
  output logic       ilfd_en,
  output logic       scl_en,
  output logic       out_en,
  output logic       cp_en,
  output logic       pfd_rst,
  output logic       preset,
  output logic [1:0] isel,
  output logic [4:0] band,
  output logic [TRIM_BITS-1:0] trim,
  output logic       boost,
  output logic       mmd_run,
  output logic [2:0] p_next,

  // STATUS
  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_fail,
  output logic [3:0] state,
  output logic [1:0] attempts
);

  logic [1:0]  reset_sync;
  logic        ref_rst_n;
  logic [7:0]  count;
  logic        trim_start;
  logic        trim_active;
  logic        trim_done;
  logic        trim_ok;
  logic        trim_hold;
  logic        band_start;
  logic        band_active;
  logic        band_done;
  logic        band_ok;
  logic        band_hold;
  logic        detect_run;
  logic        detect_lock;
  logic        detect_loss;
  logic        spread_run;
  logic        spread_rst_n;

  // RESET SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ref_rst_n = reset_sync[1];

  // DIVIDER COUNT
  div_count u_count (
    .div_clk   (div_clk),
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .ref_rst_n (ref_rst_n),
    .count     (count)
  );

  // SEQUENCER
  seq u_seq (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .enable       (enable),
    .standby      (standby),
    .auto_relock  (auto_relock),
    .spread_en    (spread_en),
    .trim_done    (trim_done),
    .trim_ok      (trim_ok),
    .band_done    (band_done),
    .band_ok      (band_ok),
    .detect_lock  (detect_lock),
    .detect_loss  (detect_loss),
    .mmd_hold     (trim_hold || band_hold),
    .trim_start   (trim_start),
    .trim_active  (trim_active),
    .band_start   (band_start),
    .band_active  (band_active),
    .detect_run   (detect_run),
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
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_fail     (cal_fail),
    .state        (state),
    .attempts     (attempts)
  );

  // SEARCHES
  trim_search #(.WIDTH(TRIM_BITS)) u_trim (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .active        (trim_active),
    .start         (trim_start),
    .override      (trim_override),
    .override_code (trim_code),
    .target        (target_count),
    .count         (count),
    .trim          (trim),
    .mmd_hold      (trim_hold),
    .done          (trim_done),
    .ok            (trim_ok)
  );

  band_search #(
    .PULL_LOW  (PULL_LOW),
    .PULL_HIGH (PULL_HIGH)
  ) u_band (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .active        (band_active),
    .start         (band_start),
    .override      (band_override),
    .override_code (band_code),
    .count         (count),
    .band          (band),
    .mmd_hold      (band_hold),
    .done          (band_done),
    .ok            (band_ok)
  );

  // LOCK DETECT
  lock_detect u_lock (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .run   (detect_run),
    .up    (up),
    .dn    (dn),
    .count (count),
    .lock  (detect_lock),
    .loss  (detect_loss)
  );

  // SPREAD
  // The spread is held in reset outside lock, so p_next is 2 (M = 10) for the searches.
  // Its monitor outputs serve the spread testbench alone.
  /* verilator lint_off PINCONNECTEMPTY */
  spread u_spread (
    .div_clk   (div_clk),
    .rst_n     (spread_rst_n),
    .spread_en (spread_run),
    .step      (step),
    .p_next    (p_next),
    .active    (),
    .fraction  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign isel = pump;

endmodule
