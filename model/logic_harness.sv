// Start-up logic with its loops closed around the block models, or left open for the testbench.
module logic_harness #(
  parameter bit  LOOP = 1'b1,       // 0: div_clk, up and dn come from the _in ports, and no model runs
  parameter real R1   = 7.15e3,      // filter_model's own values
  parameter real C1   = 47.6e-12,
  parameter real C2   = 1.7e-12
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  // CONTROLS
  input  logic       enable,
  input  logic       standby,
  input  logic       auto_relock,
  input  logic       spread_en,
  input  logic [7:0] step,
  input  logic [1:0] pump,

  // OPEN LOOP
  input  logic       div_clk_in,
  input  logic       up_in,         // stands for up_mon
  input  logic       dn_in,         // stands for dn_mon

  // MODEL SETTINGS
  input  real        vdd,
  input  real        vmid,
  input  real        fast_ghz,
  input  real        slow_ghz,
  input  real        kvco,
  input  real        settle_share,
  input  real        settle_us,
  input  real        free_low_ghz,
  input  real        free_ghz,
  input  int         free_code,
  input  real        free_high_ghz,
  input  real        lock_low_ghz,
  input  real        lock_high_ghz,
  input  real        drift_ghz,
  input  logic       upset,
  input  real        upset_ns,
  input  logic       halt,
  input  real        fmax_ghz,
  input  real        mismatch,
  input  real        leak_a,
  input  real        pump_scale,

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
  output logic [4:0] trim,
  output logic       boost,
  output logic       mmd_run,
  output logic [2:0] p_next,

  // STATUS
  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_fail,
  output logic [3:0] state,
  output logic [1:0] attempts,

  // LOOP
  output logic       div_clk,
  output logic       up,            // what hazel_logic reads as up_mon
  output logic       dn,            // what hazel_logic reads as dn_mon
  output real        f_vco,
  output real        f_ilfd,
  output real        vctl,
  output real        i_pump,
  output logic       ilfd_locked,
  output int         ilfd_violations,
  output int         mmd_violations,
  output int         pump_violations
);

  hazel_logic u_logic (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .up            (up),
    .dn            (dn),
    .rst_n         (rst_n),
    .enable        (enable),
    .standby       (standby),
    .auto_relock   (auto_relock),
    .spread_en     (spread_en),
    .step          (step),
    .pump          (pump),
    .trim_override (1'b0),
    .trim_code     (5'd16),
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

  if (LOOP) begin : models
    real f_mmd_in;

    vco_model u_vco (
      .en           (vco_en),
      .band         (band),
      .vctl         (vctl),
      .vmid         (vmid),
      .fast_ghz     (fast_ghz),
      .slow_ghz     (slow_ghz),
      .kvco         (kvco),
      .settle_share (settle_share),
      .settle_us    (settle_us),
      .f_ghz        (f_vco)
    );

    ilfd_model u_ilfd (
      .en            (ilfd_en),
      .boost         (boost),
      .trim          (trim),
      .f_in          (f_vco),
      .free_low_ghz  (free_low_ghz),
      .free_ghz      (free_ghz),
      .free_code     (free_code),
      .free_high_ghz (free_high_ghz),
      .lock_low_ghz  (lock_low_ghz),
      .lock_high_ghz (lock_high_ghz),
      .drift_ghz     (drift_ghz),
      .upset         (upset),
      .upset_ns      (upset_ns),
      .halt          (halt),
      .f_out         (f_ilfd),
      .locked        (ilfd_locked),
      .violations    (ilfd_violations)
    );

    assign f_mmd_in = scl_en ? f_ilfd : 0.0;

    mmd_model u_mmd (
      .run        (mmd_run),
      .p          (p_next),
      .f_in       (f_mmd_in),
      .fmax_ghz   (fmax_ghz),
      .div_clk    (div_clk),
      .violations (mmd_violations)
    );

    pfd_pump_model u_pump (
      .ref_clk    (ref_clk),
      .div_clk    (div_clk),
      .pfd_rst    (pfd_rst),
      .cp_en      (cp_en),
      .isel       (isel),
      .mismatch   (mismatch),
      .leak_a     (leak_a),
      .scale      (pump_scale),
      .vctl       (vctl),
      .vdd        (vdd),
      .up         (up),
      .dn         (dn),
      .i_out      (i_pump),
      .violations (pump_violations)
    );

    filter_model #(.R1(R1), .C1(C1), .C2(C2)) u_filter (
      .i_in   (i_pump),
      .preset (preset),
      .vmid   (vmid),
      .vdd    (vdd),
      .vctl   (vctl)
    );
  end else begin : open
    assign div_clk = div_clk_in;
    assign up      = up_in;
    assign dn      = dn_in;
  end

endmodule
