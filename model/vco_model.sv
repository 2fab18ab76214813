// Real-number model of the ring VCO, frequency by band code and vctl.
module vco_model (
  input  logic       en,
  input  logic [4:0] band,
  input  real        vctl,
  input  real        vmid,
  input  real        fast_ghz,      // band 0 at vmid
  input  real        slow_ghz,      // band 31 at vmid
  input  real        kvco,          // GHz/V at the lock point, negative
  output real        f_ghz          // 0 while stopped
);

  real period;

  // Period is taken as linear in the band code between the measured ends, and the
  // gain at the lock point is used at every code and control voltage.
  always_comb begin
    period = 1.0 / fast_ghz + (1.0 / slow_ghz - 1.0 / fast_ghz) * real'(band) / 31.0;
    if (!en)
      f_ghz = 0.0;
    else
      f_ghz = 1.0 / period + kvco * (vctl - vmid);
    if (en && f_ghz < 0.05)
      f_ghz = 0.05;
  end

endmodule
