// Triangle generator for the spread fraction, 800 steps down from the top and 800 back up.
module profile (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,   // one step per div_clk cycle while high
  input  logic [7:0]  step,      // must hold while away from the top
  output logic [19:0] fraction,  // units of 2^-20
  output logic        at_top     // registered, drives the run control
);

  localparam logic [19:0] TOP       = 20'hFFFFF;  // 1 - 2^-20
  localparam logic [9:0]  HALF_LAST = 10'd799;

  logic [9:0] count;   // steps taken in this half
  logic       rising;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fraction <= TOP;
      count    <= '0;
      rising   <= 1'b0;
      at_top   <= 1'b1;
    end else if (advance) begin
      if (rising)
        fraction <= fraction + {12'd0, step};
      else
        fraction <= fraction - {12'd0, step};

      if (count == HALF_LAST) begin
        count  <= '0;
        rising <= !rising;
      end else begin
        count <= count + 10'd1;
      end

      at_top <= rising && count == HALF_LAST;
    end
  end

endmodule
