// Delay line that sets the lock detector's pulse-width limit.
module pulse_delay #(
  parameter int STAGES = 10
) (
  input  logic in,
  output logic out
);

`ifdef SYNTHESIS
  // CELL CHAIN
  // dlygate4sd3_1 is 0.51 ns at tt in the kit's Liberty tables, 0.36 ns at ff -40 C 1.95 V
  // and 1.0 ns at ss 100 C 1.60 V, so ten stages set 5.1 ns with 3.6 to 10 ns over corners.
  // The chain must be kept through synthesis (dont_touch) and placed as one group.
  logic [STAGES:0] tap;

  assign tap[0] = in;

  for (genvar i = 0; i < STAGES; i++) begin : g_stage
    sky130_fd_sc_hd__dlygate4sd3_1 u_stage (
      .A (tap[i]),
      .X (tap[i+1])
    );
  end

  assign out = tap[STAGES];
`else
  // SIMULATION
  // One delayed assignment for each edge, so a pulse shorter than the delay still
  // comes out whole rather than being swallowed.
  localparam real STAGE_NS = 0.5;

  initial out = 1'b0;

  always @(posedge in) out <= #(STAGES * STAGE_NS) 1'b1;
  always @(negedge in) out <= #(STAGES * STAGE_NS) 1'b0;
`endif

endmodule
