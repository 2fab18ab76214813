// Real-number model of the injection-locked divide-by-2 under its adaptive bias.
module ilfd_model #(
  parameter int  LAST_CODE  = 31,
  parameter real BOOST_LOW  = 0.45,   // GHz, boosted, the ends of the ilfd bench's sweep
  parameter real BOOST_HIGH = 1.60
) (
  input  logic       en,
  input  logic       boost,
  input  logic [4:0] trim,
  input  real        f_in,          // GHz from the VCO, 0 while it is stopped
  input  real        free_low_ghz,  // free rate at code 0
  input  real        free_ghz,      // free rate at free_code
  input  int         free_code,
  input  real        free_high_ghz, // free rate at LAST_CODE
  input  real        lock_low_ghz,  // input lock range at free_code
  input  real        lock_high_ghz,
  input  real        drift_ghz,     // added to the free rate at every code
  input  logic       upset,         // knocks the divider out of lock for upset_ns
  input  real        upset_ns,
  input  logic       halt,          // stops the divider's output
  output real        f_out,
  output logic       locked,
  output int         violations
);

  real     f_code;
  real     f_free;
  real     low;
  real     high;
  logic    in_range;
  logic    upset_hold = 1'b0;
  logic    violating;

  initial violations = 0;

  // FREE RATE AND LOCK RANGE
  // The free rate is linear from code 0 to the ilfd bench's code and from there to the last
  // code. The lock range is the bench's at its code and moves in proportion to the free rate.
  always_comb begin
    if (int'(trim) <= free_code)
      f_code = free_code == 0 ? free_ghz
             : free_low_ghz + (free_ghz - free_low_ghz) * real'(trim) / real'(free_code);
    else
      f_code = free_ghz + (free_high_ghz - free_ghz) * real'(int'(trim) - free_code)
             / real'(LAST_CODE - free_code);
    f_free   = f_code + drift_ghz;
    low      = boost ? BOOST_LOW : lock_low_ghz * f_free / free_ghz;
    high     = boost ? BOOST_HIGH : lock_high_ghz * f_free / free_ghz;
    in_range = f_in >= low && f_in <= high;
    locked   = en && !halt && f_in > 0.0 && in_range && !upset_hold;
    if (!en || halt)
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
