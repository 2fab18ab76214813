// Lock and loss of lock from the detector's pulse widths and the divider count.
module lock_detect #(
  parameter real STAGE_NS = 0.56,   // simulation only, passed to pulse_delay
  parameter real MUX_NS   = 0.47
) (
  input  logic       clk,           // ref_clk
  input  logic       rst_n,
  input  logic       run,
  input  logic       up,            // up_mon, asynchronous pulses from the detector's monitor copy
  input  logic       dn,            // dn_mon
  input  logic [7:0] count,         // synchronised div_clk count
  output logic       lock,
  output logic       loss           // one cycle
);

  localparam logic [6:0] CLEAN_CYCLES = 7'd64;
  localparam logic [4:0] COUNT_LAST   = 5'd31;   // 32-cycle count window
  localparam logic [7:0] COUNT_LOW    = 8'd31;   // div_clk edges a window, in lock
  localparam logic [7:0] COUNT_HIGH   = 8'd33;
  localparam int         LOSS_ERRORS  = 4;

  logic       up_late;
  logic       dn_late;
  logic [3:0] code;          // window segment length
  logic [3:0] trial;         // calibration segments, first pair
  logic [3:0] trial_next;    // second pair
  logic [3:0] probe_line;
  logic       launch;
  logic       arrived;
  logic       arrived_sync;
  logic [2:0] probe_cycle;
  logic [2:0] probe_step;    // four search bits, then rounding
  logic       up_toggle;
  logic       dn_toggle;
  logic [2:0] up_sync;
  logic [2:0] dn_sync;
  logic [6:0] clean;
  logic [4:0] count_timer;
  logic [7:0] count_start;
  logic [7:0] count_difference;
  logic       count_good;
  logic       count_in_band;
  logic       count_lost;
  logic [14:0] history;      // errors of the previous 15 cycles
  logic [4:0] errors;
  logic       error;              // a pulse over the limit, one cycle

  // WINDOW CALIBRATION
  // A stage takes 0.39 ns at ff and 1.07 ns at ss, so the window is timed against ref_clk. A
  // rising edge is launched through four segments in series and sampled one period later. A
  // binary search finds the longest code that still arrives in time, and a last probe with two
  // segments one stage longer rounds it, so one segment is a quarter period (5 ns) within half
  // a stage. The search never stops, and code changes only at the end of a pass.
  assign trial_next = (probe_step == 3'd4 && trial != 4'd15) ? trial + 4'd1 : trial;

  pulse_delay #(.STAGE_NS(STAGE_NS), .MUX_NS(MUX_NS))
    u_probe0 (.in(launch), .code(trial), .out(probe_line[0]));
  pulse_delay #(.STAGE_NS(STAGE_NS), .MUX_NS(MUX_NS))
    u_probe1 (.in(probe_line[0]), .code(trial), .out(probe_line[1]));
  pulse_delay #(.STAGE_NS(STAGE_NS), .MUX_NS(MUX_NS))
    u_probe2 (.in(probe_line[1]), .code(trial_next), .out(probe_line[2]));
  pulse_delay #(.STAGE_NS(STAGE_NS), .MUX_NS(MUX_NS))
    u_probe3 (.in(probe_line[2]), .code(trial_next), .out(probe_line[3]));

  // A probe takes eight cycles. The edge is launched on cycle 0, sampled on cycle 1 and judged
  // on cycle 3, and the falling edge from cycle 4 leaves the line (68 ns at ss, code 15) before
  // the next launch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arrived      <= 1'b0;
      arrived_sync <= 1'b0;
    end else begin
      arrived      <= probe_line[3];
      arrived_sync <= arrived;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= 4'd8;
      trial       <= 4'd8;
      launch      <= 1'b0;
      probe_cycle <= '0;
      probe_step  <= '0;
    end else begin
      probe_cycle <= probe_cycle + 3'd1;
      if (probe_cycle == 3'd0)
        launch <= 1'b1;
      if (probe_cycle == 3'd4)
        launch <= 1'b0;

      if (probe_cycle == 3'd3) begin
        if (probe_step == 3'd4) begin
          code       <= arrived_sync ? trial_next : trial;
          trial      <= 4'd8;
          probe_step <= '0;
        end else begin
          // keep the bit under test only if the edge arrived in time, then try the next one
          case (probe_step)
            3'd0: trial <= {arrived_sync, 3'b100};
            3'd1: trial <= {trial[3], arrived_sync, 2'b10};
            3'd2: trial <= {trial[3:2], arrived_sync, 1'b1};
            default: trial <= {trial[3:1], arrived_sync};
          endcase
          probe_step <= probe_step + 3'd1;
        end
      end
    end
  end

  // PULSE WIDTHS
  // Each pulse clocks its own delayed copy into a toggle flop: if the pulse is still high
  // when its delayed rising edge arrives, it lasted over the limit and the flop toggles.
  // up and dn are measured separately, so an early and a late divider edge both count.
  pulse_delay #(.STAGE_NS(STAGE_NS), .MUX_NS(MUX_NS)) u_up_delay (.in(up), .code(code), .out(up_late));
  pulse_delay #(.STAGE_NS(STAGE_NS), .MUX_NS(MUX_NS)) u_dn_delay (.in(dn), .code(code), .out(dn_late));

  always_ff @(posedge up_late or negedge rst_n) begin
    if (!rst_n)
      up_toggle <= 1'b0;
    else if (up)
      up_toggle <= !up_toggle;
  end

  always_ff @(posedge dn_late or negedge rst_n) begin
    if (!rst_n)
      dn_toggle <= 1'b0;
    else if (dn)
      dn_toggle <= !dn_toggle;
  end

  // ERROR SYNCHRONISERS
  // A toggle flop can go metastable when a pulse ends with its delayed edge. It settles
  // to either value, and the two flops behind it take care of the rest.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_sync <= '0;
      dn_sync <= '0;
    end else begin
      up_sync <= {up_sync[1:0], up_toggle};
      dn_sync <= {dn_sync[1:0], dn_toggle};
    end
  end

  assign error = (up_sync[2] != up_sync[1]) || (dn_sync[2] != dn_sync[1]);

  // ERRORS IN THE LAST 16 CYCLES
  always_comb begin
    errors = {4'd0, error};
    for (int i = 0; i < 15; i++)
      errors = errors + {4'd0, history[i]};
  end

  // COUNT OVER 32 CYCLES
  // A stopped divider leaves up or dn high, so it makes one error and no more. In lock, a window
  // whose count leaves the band is a loss by itself, so a stopped or runaway divider is lost at the
  // end of the window in which it went wrong or of the next one.
  assign count_difference = count - count_start;
  assign count_in_band    = count_difference >= COUNT_LOW && count_difference <= COUNT_HIGH;
  assign count_lost       = count_timer == COUNT_LAST && !count_in_band;

  // LOCK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean       <= '0;
      count_timer <= '0;
      count_start <= '0;
      count_good  <= 1'b0;
      history     <= '0;
      lock        <= 1'b0;
      loss        <= 1'b0;
    end else if (!run) begin
      clean       <= '0;
      count_timer <= '0;
      count_start <= count;
      count_good  <= 1'b0;
      history     <= '0;
      lock        <= 1'b0;
      loss        <= 1'b0;
    end else begin
      loss        <= 1'b0;
      history     <= {history[13:0], error};
      count_timer <= count_timer + 1'b1;

      if (count_timer == COUNT_LAST) begin
        count_start <= count;
        count_good  <= count_in_band;
      end

      if (error)
        clean <= '0;
      else if (clean != CLEAN_CYCLES)
        clean <= clean + 1'b1;

      if (lock && (errors >= 5'(LOSS_ERRORS) || count_lost)) begin
        lock    <= 1'b0;
        loss    <= 1'b1;
        clean   <= '0;
        history <= '0;
      end else if (!lock && clean == CLEAN_CYCLES && count_good && !error) begin
        lock <= 1'b1;
      end
    end
  end

endmodule
