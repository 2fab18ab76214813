// Real-number model of the loop filter with its preset switch.
module filter_model #(
  parameter real R1      = 7.15e3,
  parameter real C1      = 47.6e-12,
  parameter real C2      = 1.7e-12,
  parameter real STEP_NS = 0.2
) (
  input  real  i_in,                // into vctl, A
  input  logic preset,
  input  real  vmid,
  input  real  vdd,
  output real  vctl
);

  real     v1;                      // C1 top plate
  real     i_held;
  realtime last;
  logic    tick = 1'b0;

  initial begin
    v1     = 0.9;
    vctl   = 0.9;
    i_held = 0.0;
    last   = 0;
  end

  always #(STEP_NS) tick = !tick;

  // INTEGRATION
  // The current is held from one event to the next, and each span is cut into steps
  // no longer than STEP_NS, well under R1 x C2 (11 ns).
  task automatic advance();
    real span;
    real dt;
    int  steps;
    real ir;
    span  = ($realtime - last) * 1.0e-9;
    last  = $realtime;
    steps = int'(span / (STEP_NS * 1.0e-9)) + 1;
    dt    = span / real'(steps);
    for (int i = 0; i < steps; i++) begin
      ir   = (vctl - v1) / R1;
      vctl = vctl + (i_held - ir) * dt / C2;
      v1   = v1 + ir * dt / C1;
    end
    if (preset) begin
      vctl = vmid;
      v1   = vmid;
    end
    // The pump cannot take vctl past either rail
    if (vctl < 0.0) vctl = 0.0;
    if (vctl > vdd) vctl = vdd;
    if (v1 < 0.0) v1 = 0.0;
    if (v1 > vdd) v1 = vdd;
  endtask

  always @(i_in or tick or preset) begin
    advance();
    i_held = i_in;
  end

endmodule
