// Prints the divider modulus that the spread logic sets for each div_clk period.
`timescale 1ns / 1ps

module spread_modulus_tb;

  localparam int LEAD    = 40;    // periods before spread_en, at M = 10
  localparam int PERIODS = 4840;  // periods printed, three profile periods after the lead

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        spread_en = 1'b0;
  logic [2:0]  p_next;
  logic        active;
  logic [19:0] fraction;

  always #10 div_clk = !div_clk;

  spread u_spread (
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .spread_en (spread_en),
    .step      (8'd66),
    .p_next    (p_next),
    .active    (active),
    .fraction  (fraction)
  );

  initial begin
    #25 rst_n = 1'b1;
    repeat (8) @(posedge div_clk);
    for (int period = 0; period < PERIODS; period++) begin
      @(posedge div_clk);
      #1;
      if (period == LEAD)
        spread_en = 1'b1;
      $display("modulus %0d", 8 + p_next);
    end
    $finish;
  end

endmodule
