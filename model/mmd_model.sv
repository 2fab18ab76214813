// Real-number model of the multi-modulus divider, M = 8 + p.
module mmd_model #(
  parameter real STEP_NS = 0.2
) (
  input  logic       run,
  input  logic [2:0] p,             // p_next, taken at each output edge for the next period
  input  real        f_in,          // GHz from the divide-by-2
  input  real        fmax_ghz,
  output logic       div_clk,
  output int         violations
);

  real  phase;                      // input cycles since the last output edge
  int   modulus;
  real  wait_ns;
  logic stopped;

  initial begin
    violations = 0;
    div_clk    = 1'b1;
    stopped    = 1'b1;
  end

  // COUNTER
  // As in the circuit, run low lets the divider finish its cycle and stop with div high
  // after the next rising edge. After run rises div falls one input cycle later and
  // rises again on the M-th input edge. Output edges are placed at the interpolated
  // crossing, not on the step grid.
  always begin
    if (stopped) begin
      @(posedge run);
      stopped = 1'b0;
      modulus = 8 + int'(p);
      phase   = 0.0;
    end else if (f_in > 0.0 && phase + f_in * STEP_NS >= real'(modulus)) begin
      wait_ns = (real'(modulus) - phase) / f_in;
      #(wait_ns);
      check_modulus();
      modulus = 8 + int'(p);
      phase   = 0.0;
      div_clk = 1'b1;
      stopped = !run;
    end else begin
      #(STEP_NS);
      phase = phase + f_in * STEP_NS;
      if (div_clk && phase >= 1.0)
        div_clk = 1'b0;
    end
  end

  // ASSERTIONS
  task automatic check_modulus();
    assert (!$isunknown(p) && 8 + int'(p) >= 8 && 8 + int'(p) <= 15) else begin
      violations++;
      if (violations <= 5)
        $display("ASSERT at %0.1f ns: modulus select %b outside 8 to 15", $realtime, p);
    end
  endtask

  logic too_fast;

  assign too_fast = run && f_in > fmax_ghz;

  always @(posedge too_fast) begin
    assert (!too_fast) else begin
      violations++;
      if (violations <= 5)
        $display("ASSERT at %0.1f ns: MMD input %.4f GHz over its fmax %.4f GHz", $realtime, f_in, fmax_ghz);
    end
  end

endmodule
