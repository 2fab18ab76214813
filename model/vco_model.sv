// Real-number model of the ring VCO, frequency by band code and vctl.
module vco_model #(
  parameter real STEP_NS = 10.0
) (
  input  logic       en,
  input  logic [4:0] band,
  input  real        vctl,
  input  real        vmid,
  input  real        fast_ghz,      // band 0 at vmid
  input  real        slow_ghz,      // band 31 at vmid
  input  real        kvco,          // GHz/V at the lock point, negative
  input  real        settle_share,  // rate missing when en rises
  input  real        settle_us,     // time constant of the load bias
  output real        f_ghz          // 0 while stopped
);

  real period;
  real deficit = 0.0;               // share of the settled rate still missing

  // LOAD BIAS SETTLING
  // vbp_fix starts from its stopped level on every rise of en, so the ring starts slow and
  // approaches its settled rate exponentially. The deficit is updated in steps far shorter
  // than the time constant.
  always begin
    @(posedge en);
    deficit = settle_share;
    while (en && deficit > 1.0e-6) begin
      #(STEP_NS);
      deficit = deficit * $exp(-STEP_NS / (1000.0 * settle_us));
    end
    deficit = 0.0;
  end

  // RATE
  // Period is taken as linear in the band code between the measured ends, and the
  // gain at the lock point is used at every code and control voltage.
  always_comb begin
    period = 1.0 / fast_ghz + (1.0 / slow_ghz - 1.0 / fast_ghz) * real'(band) / 31.0;
    if (!en)
      f_ghz = 0.0;
    else
      f_ghz = (1.0 / period + kvco * (vctl - vmid)) * (1.0 - deficit);
    if (en && f_ghz < 0.05)
      f_ghz = 0.05;
  end

endmodule
