// Pulse-width window of lock_detect with the delay cells at their tt, ff and ss Liberty delays.
`timescale 1ns / 1ps

module lock_window_tb;

  localparam int CORNERS = 3;

  // RESULTS
  int failures = 0;
  int checks = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // CLOCK AND PULSES
  logic ref_clk = 1'b0;
  logic rst_n;
  logic up = 1'b0;
  logic dn = 1'b0;

  always #10 ref_clk = !ref_clk;

  // DETECTORS
  // dlygate4sd3_1 rising delay and two levels of mux4_1, at 0.1 ns input slew and a 4 fF load,
  // from the kit's tt 25 C 1.80 V, ff -40 C 1.95 V and ss 100 C 1.60 V tables.
  string      names[CORNERS] = '{"tt", "ff", "ss"};
  real        stage_ns[CORNERS] = '{0.563, 0.392, 1.069};
  real        mux_ns[CORNERS] = '{0.470, 0.303, 0.923};

  lock_detect #(.STAGE_NS(0.563), .MUX_NS(0.470)) u_tt (
    .clk (ref_clk), .rst_n (rst_n), .run (1'b0), .up (up), .dn (dn), .count (8'd0), .lock (), .loss ());
  lock_detect #(.STAGE_NS(0.392), .MUX_NS(0.303)) u_ff (
    .clk (ref_clk), .rst_n (rst_n), .run (1'b0), .up (up), .dn (dn), .count (8'd0), .lock (), .loss ());
  lock_detect #(.STAGE_NS(1.069), .MUX_NS(0.923)) u_ss (
    .clk (ref_clk), .rst_n (rst_n), .run (1'b0), .up (up), .dn (dn), .count (8'd0), .lock (), .loss ());

  function automatic logic [3:0] code_of(input int index);
    case (index)
      0: return u_tt.code;
      1: return u_ff.code;
      default: return u_ss.code;
    endcase
  endfunction

  function automatic logic toggle_of(input int index, input logic on_up);
    case (index)
      0: return on_up ? u_tt.up_toggle : u_tt.dn_toggle;
      1: return on_up ? u_ff.up_toggle : u_ff.dn_toggle;
      default: return on_up ? u_ss.up_toggle : u_ss.dn_toggle;
    endcase
  endfunction

  // PULSE
  // One pulse of WIDTH on up or dn after a falling clock edge; flagged says which corners saw it
  // as over the window.
  logic       flagged[CORNERS];
  logic       previous[CORNERS];
  real        up_widths[CORNERS];
  real        dn_widths[CORNERS];
  logic [3:0] first_codes[CORNERS];

  task automatic pulse(input real width, input logic on_up);
    @(negedge ref_clk);
    for (int i = 0; i < CORNERS; i++)
      previous[i] = toggle_of(i, on_up);
    if (on_up) up = 1'b1; else dn = 1'b1;
    #(width);
    up = 1'b0;
    dn = 1'b0;
    #15;
    for (int i = 0; i < CORNERS; i++)
      flagged[i] = toggle_of(i, on_up) != previous[i];
  endtask

  // Shortest flagged width in steps of 0.05 ns
  task automatic window(input logic on_up);
    real width;
    for (int i = 0; i < CORNERS; i++)
      if (on_up) up_widths[i] = 0.0; else dn_widths[i] = 0.0;
    for (int step = 0; step < 100; step++) begin
      width = 3.0 + 0.05 * real'(step);
      pulse(width, on_up);
      for (int i = 0; i < CORNERS; i++) begin
        if (on_up && flagged[i] && up_widths[i] == 0.0)
          up_widths[i] = width;
        if (!on_up && flagged[i] && dn_widths[i] == 0.0)
          dn_widths[i] = width;
      end
    end
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1 rst_n = 1'b1;

    // The first pass of the calibration ends after 40 cycles
    repeat (45) @(posedge ref_clk);

    for (int i = 0; i < CORNERS; i++) begin
      first_codes[i] = code_of(i);
      $display("  %s: code %0d, segment %.2f ns", names[i], first_codes[i],
               real'(first_codes[i]) * stage_ns[i] + mux_ns[i]);
    end

    pulse(4.5, 1'b1);
    for (int i = 0; i < CORNERS; i++)
      check(!flagged[i], $sformatf("%s: up pulse of 4.5 ns flagged", names[i]));
    pulse(5.5, 1'b1);
    for (int i = 0; i < CORNERS; i++)
      check(flagged[i], $sformatf("%s: up pulse of 5.5 ns not flagged", names[i]));
    pulse(4.5, 1'b0);
    for (int i = 0; i < CORNERS; i++)
      check(!flagged[i], $sformatf("%s: dn pulse of 4.5 ns flagged", names[i]));
    pulse(5.5, 1'b0);
    for (int i = 0; i < CORNERS; i++)
      check(flagged[i], $sformatf("%s: dn pulse of 5.5 ns not flagged", names[i]));

    window(1'b1);
    window(1'b0);
    for (int i = 0; i < CORNERS; i++) begin
      $display("  %s: window %.2f ns (up), %.2f ns (dn)", names[i], up_widths[i], dn_widths[i]);
      check(up_widths[i] > 4.5 && up_widths[i] < 5.5, $sformatf("%s: up window %.2f ns", names[i], up_widths[i]));
      check(dn_widths[i] > 4.5 && dn_widths[i] < 5.5, $sformatf("%s: dn window %.2f ns", names[i], dn_widths[i]));
    end

    // The code must hold over later passes
    repeat (200) @(posedge ref_clk);
    for (int i = 0; i < CORNERS; i++)
      check(code_of(i) == first_codes[i], $sformatf("%s: code moved from %0d to %0d", names[i], first_codes[i], code_of(i)));

    $display("lock_window_tb: %0d failures in %0d checks", failures, checks);
    $finish;
  end

endmodule
