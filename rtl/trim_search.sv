// Binary search of the divide-by-2 trim on its free-running rate.
module trim_search #(
  parameter int WIDTH = 5,
  // The search leaves the highest code counting under the target, and one trim step is at most
  // 4 counts, so a right code counts from target - 4 to target - 1. The verify accepts one count
  // more on each side for the window's phase.
  parameter int VERIFY_BELOW = 5,
  parameter int VERIFY_ABOVE = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             active,         // low abandons a search
  input  logic             start,
  input  logic             override,
  input  logic [WIDTH-1:0] override_code,
  input  logic [7:0]       target,         // counts in 64 reference cycles, 64 for 0.5 GHz
  input  logic [7:0]       count,          // synchronised div_clk count
  output logic [WIDTH-1:0] trim,
  output logic             mmd_hold,
  output logic             done,           // one cycle
  output logic             ok              // valid with done
);

  typedef enum logic [1:0] {IDLE, SEARCH, VERIFY} phase_t;

  localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(1) << (WIDTH - 1);

  phase_t           phase;
  logic [WIDTH-1:0] mask;
  logic [WIDTH-1:0] kept;
  logic             window_start;
  logic             window_done;
  logic [7:0]       result;
  logic             slow;
  logic             accepted;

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
  assign slow     = result < target;
  assign kept     = slow ? trim : trim & ~mask;
  assign accepted = {1'b0, result} + 9'(VERIFY_BELOW) >= {1'b0, target}
                 && {1'b0, result} <= {1'b0, target} + 9'(VERIFY_ABOVE);

  // SEARCH
  // The search starts at the middle code and settles one bit a window, from the top.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      mask         <= '0;
      trim         <= MIDDLE;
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
            mask         <= MIDDLE;
            trim         <= MIDDLE;
            window_start <= 1'b1;
            ok           <= 1'b0;
          end

        SEARCH:
          if (window_done) begin
            mask         <= mask >> 1;
            trim         <= kept | (mask >> 1);
            window_start <= 1'b1;
            if (mask == WIDTH'(1))
              phase <= VERIFY;
          end

        VERIFY:
          if (window_done) begin
            phase <= IDLE;
            done  <= 1'b1;
            ok    <= accepted;
          end

        default:
          phase <= IDLE;
      endcase
    end
  end

endmodule
