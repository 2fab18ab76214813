// Spread-spectrum modulus control for the feedback divider, clocked by div_clk.
module spread (
  input  logic        div_clk,
  input  logic        rst_n,       // asynchronous, released on div_clk here
  input  logic        spread_en,   // from the ref_clk domain
  input  logic [7:0]  step,        // from the ref_clk domain (SPREAD register)
  output logic [2:0]  p_next,      // to mmd, one period early
  output logic        active,      // p_next comes from the MASH
  output logic [19:0] fraction
);

  localparam logic [7:0] STEP_DEFAULT = 8'd66;

  logic [1:0] reset_sync;
  logic       local_rst_n;
  logic [4:0] enable_sync;
  logic [7:0] step_meta;
  logic [7:0] step_sync;
  logic [7:0] step_last;
  logic [7:0] step_active;
  logic       at_top;
  logic       advance;
  logic       idle;

  // RESET SYNCHRONISER
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign local_rst_n = reset_sync[1];

  // SETTING SYNCHRONISERS
  // step is a bus on plain two-flop synchronisers. It is taken into step_active only
  // while idle and only when two successive samples agree, so a sample torn by a
  // register write is never used. A write while the spread runs is applied at the
  // next idle, after spread off has been taken at the top.
  // The enable passes five flops: four match the step's path into step_active, and
  // one more covers a step that lands a cycle after the enable, because the two
  // synchronisers can resolve a simultaneous write on different edges.
  always_ff @(posedge div_clk or negedge local_rst_n) begin
    if (!local_rst_n) begin
      enable_sync <= '0;
      step_meta   <= STEP_DEFAULT;
      step_sync   <= STEP_DEFAULT;
      step_last   <= STEP_DEFAULT;
      step_active <= STEP_DEFAULT;
    end else begin
      enable_sync <= {enable_sync[3:0], spread_en};
      step_meta   <= step;
      step_sync   <= step_meta;
      step_last   <= step_sync;
      if (idle && step_sync == step_last)
        step_active <= step_sync;
    end
  end

  // RUN CONTROL
  // The profile only stops at the top, where the fraction is 1 - 2^-20 and the mean
  // modulus matches the bypass value of 10. Away from the top it always runs, so a
  // request to turn the spread off waits there.
  assign advance = !at_top || enable_sync[4];
  assign idle    = !advance;

  always_ff @(posedge div_clk or negedge local_rst_n) begin
    if (!local_rst_n)
      active <= 1'b0;
    else
      active <= advance;
  end

  // DATAPATH
  profile u_profile (
    .clk      (div_clk),
    .rst_n    (local_rst_n),
    .advance  (advance),
    .step     (step_active),
    .fraction (fraction),
    .at_top   (at_top)
  );

  mash u_mash (
    .clk      (div_clk),
    .rst_n    (local_rst_n),
    .run      (advance),
    .fraction (fraction),
    .p_next   (p_next)
  );

endmodule
