// seq_reset_tb: reset test of slot_seq under Icarus. Counts the outputs that are unknown (X or Z) once
// rst_n has been asserted: every output bit is sampled on every falling clock edge, through
//   1. rst_n low for RESET_CLKS clocks while the clock starts from X and line_start and eco are X or
//      change at random (fixed seed): the asynchronous reset alone must give every output its value;
//   2. rst_n released between clock edges, then CHECK_CLKS clocks with the inputs known: one fast line,
//      one economy line, a line_start during a line, and random line_start pulses after them.
// Prints each unknown output once ("unknown: NAME at T ns, value V") and "unknown_outputs = N", the number
// of output bits that were ever X or Z. Read by benches/seq_reset.py.
`timescale 1ns / 1ps
module seq_reset_tb;
  localparam real T_CLK      = 40.0;   // ns, 25 MHz
  localparam int  N_SLOTS    = 12;
  localparam int  RESET_CLKS = 20;     // clocks held in reset with unknown or changing inputs
  localparam int  CHECK_CLKS = 3000;   // clocks checked after release at least: a fast (441) and an economy (801) line and more
  localparam int  N_OUT      = N_SLOTS + 5;
  localparam int  SEED       = 7;      // fixed seed of the random inputs

  logic clk = 1'bx, rst_n = 1'bx, line_start = 1'bx, eco = 1'bx;
  logic [N_SLOTS-1:0] sel;
  logic boost, pd, eco_q, s_latch, overrun;
  logic [N_OUT-1:0] outs, seen;        // seen[i]: output bit i was unknown at some sample
  int seed = SEED;
  int samples = 0;

  slot_seq dut (.clk, .rst_n, .line_start, .eco, .sel, .boost, .pd, .eco_q, .s_latch, .overrun);

  assign outs = {overrun, s_latch, eco_q, pd, boost, sel};

  function automatic string out_name(input int i);
    string names[5] = '{"boost", "pd", "eco_q", "s_latch", "overrun"};
    if (i < N_SLOTS) return $sformatf("sel[%0d]", i);
    return names[i - N_SLOTS];
  endfunction

  // a random level, X one time in four
  function automatic logic rand_level();
    int r = $random(seed) & 3;
    return (r == 0) ? 1'bx : logic'(r[0]);
  endfunction

  // every falling clock edge once rst_n has been asserted: count each unknown output bit once
  bit checking = 0;
  always @(negedge clk) if (checking) begin
    samples++;
    for (int i = 0; i < N_OUT; i++)
      if ((outs[i] === 1'bx || outs[i] === 1'bz) && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown: %s at %0.1f ns, value %b", out_name(i), $realtime, outs[i]);
      end
  end

  task automatic pulse_line_start(input logic e);
    @(negedge clk) begin line_start = 1'b1; eco = e; end
    repeat (2) @(negedge clk);
    line_start = 1'b0;
  endtask

  initial begin
    seen = '0;
    // 1. reset asserted from X, clock started from X, inputs unknown or changing
    #3 rst_n = 1'b0;
    #2 checking = 1;
    #5 clk = 1'b0;
    repeat (RESET_CLKS) begin
      #(T_CLK / 4) line_start = rand_level();
      #(T_CLK / 4) eco = rand_level();
      #(T_CLK / 4) line_start = rand_level();
      #(T_CLK / 4);
    end
    // 2. inputs known a clock before release; rst_n rises a quarter period after a falling edge
    @(negedge clk) begin line_start = 1'b0; eco = 1'b0; end
    @(negedge clk) #(T_CLK / 4) rst_n = 1'b1;
    fork
      begin
        pulse_line_start(1'b0);             // a fast line
        repeat (500) @(negedge clk);
        pulse_line_start(1'b1);             // an economy line
        repeat (300) @(negedge clk);
        pulse_line_start(1'b0);             // a line_start during it: overrun
        repeat (600) @(negedge clk);
        repeat (40) begin                   // random pulses, any speed
          line_start = $random(seed) & 1;
          eco = $random(seed) & 1;
          repeat (($random(seed) & 63) + 1) @(negedge clk);
        end
      end
      begin
        repeat (CHECK_CLKS) @(negedge clk);
      end
    join
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end

  always #(T_CLK / 2) if (clk !== 1'bx) clk = ~clk;
endmodule
