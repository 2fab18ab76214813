// Real-number model of the tristate detector and the charge pump.
module pfd_pump_model #(
  parameter real RESET_NS = 0.2,    // detector reset path, 150 to 300 ps
  parameter real MARGIN   = 0.45    // pump working range from either rail, V
) (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       pfd_rst,
  input  logic       cp_en,
  input  logic [1:0] isel,          // 25, 37.5, 50 or 62.5 uA
  input  real        mismatch,      // up current over dn current, less 1
  input  real        leak_a,        // into vctl, A
  input  real        scale,         // both currents, 1 in a healthy pump
  input  real        vctl,
  input  real        vdd,
  output logic       up,
  output logic       dn,
  output real        i_out,         // into vctl, A
  output int         violations
);

  real  icp;
  logic outside;

  initial begin
    up         = 1'b0;
    dn         = 1'b0;
    violations = 0;
  end

  // DETECTOR
  always @(posedge ref_clk)
    if (!pfd_rst)
      up = 1'b1;

  always @(posedge div_clk)
    if (!pfd_rst)
      dn = 1'b1;

  always @(posedge pfd_rst) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(RESET_NS);
      up = 1'b0;
      dn = 1'b0;
    end
  end

  // PUMP
  // An up pulse sinks current from vctl, because the VCO gain is negative.
  always_comb begin
    icp = scale * (25.0e-6 + 12.5e-6 * real'(isel));
    if (cp_en)
      i_out = leak_a + icp * ((dn ? 1.0 : 0.0) - (up ? 1.0 + mismatch : 0.0));
    else
      i_out = leak_a;
  end

  // ASSERTION
  // vctl within the pump's working range while the pump is on
  assign outside = cp_en && (vctl < MARGIN || vctl > vdd - MARGIN);

  always @(posedge outside) begin
    assert (!outside) else begin
      violations++;
      if (violations <= 5)
        $display("ASSERT at %0.1f ns: vctl %.3f V outside the pump's range %.2f to %.2f V",
                 $realtime, vctl, MARGIN, vdd - MARGIN);
    end
  end

endmodule
