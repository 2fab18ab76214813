module two_flops (
  input  logic clk,
  output logic q
);

  always_ff @(posedge clk) begin
    q <= 
  end

endmodule
