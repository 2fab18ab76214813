// Binary search of the divide-by-2 trim on its free-running rate.
module trim_search #(
  parameter int TOLERANCE = 4      // verifying count may differ from the target by this much
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,       // low abandons a search
  input  logic       start,
  input  logic       override,
  input  logic [3:0] override_code,
  input  logic [7:0] target,       // counts in 64 reference cycles, 64 for 0.5 GHz
  input  logic [7:0] count,        // synchronised div_clk count
  output logic [3:0] trim,
  output logic       mmd_hold,
  output logic       done,         // one cycle
  output logic       ok            // valid with done
);

  typedef enum logic [1:0] {IDLE, SEARCH, VERIFY} phase_t;

  phase_t     phase;
  logic [3:0] mask;
  logic [3:0] kept;
  logic       window_start;
  logic       window_done;
  logic [7:0] result;
  logic       slow;
  logic [8:0] difference;

  // COUNT WINDOW
  count_window u_window (
    .clk    (clk),
    .rst_n  (rst_n),
    .active (active),
    .start  (window_start),
    .count  (count),
    .hold   (mmd_hold),
    .done   (window_done),
    .result (result)
  );

  // THRESHOLD
  // Each window restarts the MMD on the ref_clk edge that opens it, so the window starts
  // at a div_clk edge of the restarted divider and reads floor(f_free x 128 ns) at
  // M = 10, whatever phase the divider had before. A count below the target means the
  // divider is too slow, so the bit is kept, because a higher trim code runs it faster.
  // With the default target a code is kept while f_free is under 0.5 GHz.
  assign slow       = result < target;
  assign kept       = slow ? trim : trim & ~mask;
  assign difference = (result > target) ? {1'b0, result - target} : {1'b0, target - result};

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      mask         <= '0;
      trim         <= 4'd8;
      window_start <= 1'b0;
      done         <= 1'b0;
      ok           <= 1'b0;
    end else if (!active) begin
      phase        <= IDLE;
      window_start <= 1'b0;
      done         <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;

      case (phase)
        IDLE:
          if (start && override) begin
            trim <= override_code;
            done <= 1'b1;
            ok   <= 1'b1;
          end else if (start) begin
            phase        <= SEARCH;
            mask         <= 4'b1000;
            trim         <= 4'b1000;
            window_start <= 1'b1;
            ok           <= 1'b0;
          end

        SEARCH:
          if (window_done) begin
            mask         <= mask >> 1;
            trim         <= kept | (mask >> 1);
            window_start <= 1'b1;
            if (mask == 4'b0001)
              phase <= VERIFY;
          end

        VERIFY:
          if (window_done) begin
            phase <= IDLE;
            done  <= 1'b1;
            ok    <= difference <= 9'(TOLERANCE);
          end

        default:
          phase <= IDLE;
      endcase
    end
  end

endmodule
