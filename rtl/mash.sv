// MASH 1-1 modulator that turns the spread fraction into the divider's modulus select.
module mash (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,       // low holds the start state, p_next = 2
  input  logic [19:0] fraction,  // units of 2^-20
  output logic [2:0]  p_next     // M - 8, applied by mmd a period later
);

  // The start state is the first stage empty, the second half full and both delayed
  // carries as if the modulus had been 10 (c = 1), so the divider phase stays within
  // one modulus step of the ideal across the switch from bypass.
  localparam logic [19:0] START_SECOND = 20'h80000;

  logic [19:0] first;             // first accumulator
  logic [19:0] second;            // second accumulator, fed from the registered first
  logic        carry_first;       // c1 delayed one cycle
  logic        carry_second;      // c2 delayed one cycle
  logic [20:0] sum_first;
  logic [20:0] sum_second;
  logic [2:0]  p_mash;

  // ACCUMULATORS AND CANCELLATION
  // The second stage takes the registered first accumulator, so c1 is delayed one
  // cycle to match and c = c1[n-1] + c2[n] - c2[n-1] lies in {-1, 0, 1, 2}.
  assign sum_first  = {1'b0, first} + {1'b0, fraction};
  assign sum_second = {1'b0, second} + {1'b0, first};
  assign p_mash     = 3'd1 + {2'b00, carry_first} + {2'b00, sum_second[20]} - {2'b00, carry_second};

  // STATE
  // p_next launched at div_clk edge n sets the period from edge n+1 to n+2. The
  // divider's own retiming flops take it near the end of the current period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first        <= '0;
      second       <= START_SECOND;
      carry_first  <= 1'b1;
      carry_second <= 1'b0;
      p_next       <= 3'd2;
    end else if (run) begin
      first        <= sum_first[19:0];
      second       <= sum_second[19:0];
      carry_first  <= sum_first[20];
      carry_second <= sum_second[20];
      p_next       <= p_mash;
    end else begin
      first        <= '0;
      second       <= START_SECOND;
      carry_first  <= 1'b1;
      carry_second <= 1'b0;
      p_next       <= 3'd2;
    end
  end

endmodule
