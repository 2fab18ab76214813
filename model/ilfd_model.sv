// Real-number model of the injection-locked divide-by-2 under its adaptive bias.
module ilfd_model #(
  parameter real LOCK_LOW   = 0.87,   // share of twice the free rate, 0.85 GHz at tt
  parameter real LOCK_HIGH  = 1.18,   // 1.15 GHz at tt
  parameter real BOOST_LOW  = 0.45,   // GHz, boosted, the ends of the ilfd bench's sweep
  parameter real BOOST_HIGH = 1.60
) (
  input  logic       en,
  input  logic       boost,
  input  logic [3:0] trim,
  input  real        f_in,          // GHz from the VCO, 0 while it is stopped
  input  real        free_ghz,      // free rate at free_code
  input  int         free_code,
  input  real        trim_step,     // GHz a code
  input  logic       upset,         // knocks the divider out of lock for upset_ns
  input  real        upset_ns,
  output real        f_out,
  output logic       locked,
  output int         violations
);

  real     f_free;
  real     low;
  real     high;
  logic    in_range;
  logic    upset_hold = 1'b0;
  logic    violating;

  initial violations = 0;

  // FREE RATE AND LOCK RANGE
  always_comb begin
    f_free = free_ghz + trim_step * (real'(trim) - real'(free_code));
    low    = boost ? BOOST_LOW : 2.0 * f_free * LOCK_LOW;
    high   = boost ? BOOST_HIGH : 2.0 * f_free * LOCK_HIGH;
    in_range = f_in >= low && f_in <= high;
    locked   = en && f_in > 0.0 && in_range && !upset_hold;
    if (!en)
      f_out = 0.0;
    else if (locked)
      f_out = f_in / 2.0;
    else
      f_out = f_free;
  end

  // UPSET
  always @(posedge upset) begin
    upset_hold = 1'b1;
    #(upset_ns);
    upset_hold = 1'b0;
  end

  // ASSERTION
  // Divider input within its lock range whenever the VCO drives it
  assign violating = en && f_in > 0.0 && !in_range;

  always @(posedge violating) begin
    assert (!violating) else begin
      violations++;
      if (violations <= 5)
        $display("ASSERT at %0.1f ns: divider input %.4f GHz outside its lock range %.4f to %.4f GHz",
                 $realtime, f_in, low, high);
    end
  end

endmodule
