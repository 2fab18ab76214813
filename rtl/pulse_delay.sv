// One segment of the lock detector's delay line, with its length chosen by code.
/* verilator lint_off UNUSEDPARAM */
module pulse_delay #(
  parameter real STAGE_NS = 0.56,   // simulation only: one stage, rising edge
  parameter real MUX_NS   = 0.47    // simulation only: the tap multiplexer
) (
/* verilator lint_on UNUSEDPARAM */
  input  logic       in,
  input  logic [3:0] code,          // stages ahead of the multiplexer, 0 to 15
  output logic       out
);

`ifdef SYNTHESIS
  // CELL CHAIN
  // Every segment is the same cells in the same order, because the calibration times four
  // segments and each window is a copy of them. The chains and multiplexers must be kept through
  // synthesis (dont_touch) and each segment placed as one group.
  logic [15:0] tap;
  logic [3:0]  group;

  assign tap[0] = in;

  for (genvar i = 0; i < 15; i++) begin : g_stage
    sky130_fd_sc_hd__dlygate4sd3_1 u_stage (
      .A (tap[i]),
      .X (tap[i+1])
    );
  end

  // TAP MULTIPLEXER
  for (genvar i = 0; i < 4; i++) begin : g_group
    sky130_fd_sc_hd__mux4_1 u_group (
      .A0 (tap[4*i]),
      .A1 (tap[4*i+1]),
      .A2 (tap[4*i+2]),
      .A3 (tap[4*i+3]),
      .S0 (code[0]),
      .S1 (code[1]),
      .X  (group[i])
    );
  end

  sky130_fd_sc_hd__mux4_1 u_select (
    .A0 (group[0]),
    .A1 (group[1]),
    .A2 (group[2]),
    .A3 (group[3]),
    .S0 (code[2]),
    .S1 (code[3]),
    .X  (out)
  );
`else
  // SIMULATION
  // The same chain and multiplexer, with one delayed assignment for each edge of each stage,
  // so a pulse shorter than a stage still comes out whole. The delays are constants, because
  // with a variable delay the logic bench lost pending assignments and left the output stuck high.
  logic [15:1] stage;
  logic [15:0] tap;
  logic        selected;

  assign tap      = {stage, in};
  assign selected = tap[code];

  initial begin
    stage = '0;
    out   = 1'b0;
  end

  for (genvar i = 1; i < 16; i++) begin : g_stage
    always @(posedge tap[i-1]) stage[i] <= #(STAGE_NS) 1'b1;
    always @(negedge tap[i-1]) stage[i] <= #(STAGE_NS) 1'b0;
  end

  always @(posedge selected) out <= #(MUX_NS) 1'b1;
  always @(negedge selected) out <= #(MUX_NS) 1'b0;
`endif

endmodule
