// Count of div_clk edges over 64 reference cycles from a divider restart.
module count_window #(
  parameter int SETTLE = 8,        // cycles for the analog to follow a new code
  parameter int HOLD   = 6,        // MMD stopped and the count pipeline settled
  parameter int WINDOW = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       start,
  input  logic [7:0] count,        // synchronised div_clk count
  output logic       hold,         // stops the MMD through the sequencer
  output logic       done,         // one cycle, result valid
  output logic [7:0] result
);

  // mmd_run falls on the edge after hold rises, and the MMD then finishes its cycle with
  // one more div_clk edge (up to 16 input cycles, 46 ns at 0.35 GHz). HOLD leaves room for
  // that edge to pass the synchroniser before the start count is taken. The MMD restarts
  // on the edge after hold falls, and the count reaches ref_clk two edges late, so
  // closing WINDOW + 2 edges after the restart takes exactly the div_clk edges of WINDOW
  // reference cycles.
  localparam int LAST = WINDOW + 2;

  typedef enum logic [1:0] {IDLE, SETTLING, HOLDING, COUNTING} phase_t;

  phase_t     phase;
  logic [7:0] timer;
  logic [7:0] opened_at;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      opened_at <= '0;
      hold      <= 1'b0;
      done      <= 1'b0;
      result    <= '0;
    end else if (!active) begin
      phase <= IDLE;
      hold  <= 1'b0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;

      case (phase)
        IDLE:
          if (start) begin
            phase <= SETTLING;
            timer <= '0;
          end

        SETTLING:
          if (timer == 8'(SETTLE - 1)) begin
            phase <= HOLDING;
            timer <= '0;
            hold  <= 1'b1;
          end else begin
            timer <= timer + 1'b1;
          end

        HOLDING:
          if (timer == 8'(HOLD - 1)) begin
            phase     <= COUNTING;
            timer     <= '0;
            hold      <= 1'b0;
            opened_at <= count;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNTING:
          if (timer == 8'(LAST)) begin
            phase  <= IDLE;
            done   <= 1'b1;
            result <= count - opened_at;
          end else begin
            timer <= timer + 1'b1;
          end

        default:
          phase <= IDLE;
      endcase
    end
  end

endmodule
