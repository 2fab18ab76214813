// Free-running count of div_clk, carried to ref_clk as Gray code.
module div_count #(
  parameter int WIDTH = 8
) (
  input  logic             div_clk,
  input  logic             ref_clk,
  input  logic             rst_n,      // asynchronous
  input  logic             ref_rst_n,  // released on ref_clk
  output logic [WIDTH-1:0] count       // ref_clk domain, binary
);

  logic [1:0]       reset_sync;
  logic             local_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // RESET SYNCHRONISER
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign local_rst_n = reset_sync[1];

  // DIV_CLK COUNTER
  // The Gray value comes straight from a flop, so the synchroniser never sees a glitch.
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge local_rst_n) begin
    if (!local_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // REF_CLK SYNCHRONISER
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // GRAY TO BINARY
  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign count[i] = ^gray_sync[WIDTH-1:i];
  end

endmodule
