// Binary search of the VCO band from code 16 with vctl preset to vmid.
module band_search #(
  parameter logic [7:0] TARGET    = 8'd64,  // counts in 64 reference cycles at 1.0 GHz
  parameter logic [7:0] PULL_LOW  = 8'd56,  // 0.875 GHz at vmid
  parameter logic [7:0] PULL_HIGH = 8'd72   // 1.125 GHz at vmid
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,       // low abandons a search
  input  logic       start,
  input  logic       override,
  input  logic [4:0] override_code,
  input  logic [7:0] count,        // synchronised div_clk count
  output logic [4:0] band,
  output logic       mmd_hold,
  output logic       done,         // one cycle
  output logic       ok            // valid with done
);

  typedef enum logic [1:0] {IDLE, SEARCH, VERIFY} phase_t;

  phase_t     phase;
  logic [4:0] mask;
  logic [4:0] kept;
  logic       window_start;
  logic       window_done;
  logic [7:0] result;
  logic       fast;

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
  // The count is floor(f_vco x 64 ns) at M = 10 behind the divide-by-2. A count at or
  // above the target means the VCO runs at 1.0 GHz or faster, so the bit is kept,
  // because a higher band code is slower (code 0 is the fastest band).
  assign fast = result >= TARGET;
  assign kept = fast ? band : band & ~mask;

  // SEARCH
  // A search that ends at code 0 or 31 is not a failure by itself. Only a verifying
  // count outside the pull-in window fails, since an end band can still reach 1.0 GHz.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      mask         <= '0;
      band         <= 5'd16;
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
            band <= override_code;
            done <= 1'b1;
            ok   <= 1'b1;
          end else if (start) begin
            phase        <= SEARCH;
            mask         <= 5'b10000;
            band         <= 5'b10000;
            window_start <= 1'b1;
            ok           <= 1'b0;
          end

        SEARCH:
          if (window_done) begin
            mask         <= mask >> 1;
            band         <= kept | (mask >> 1);
            window_start <= 1'b1;
            if (mask == 5'b00001)
              phase <= VERIFY;
          end

        VERIFY:
          if (window_done) begin
            phase <= IDLE;
            done  <= 1'b1;
            ok    <= result >= PULL_LOW && result <= PULL_HIGH;
          end

        default:
          phase <= IDLE;
      endcase
    end
  end

endmodule
