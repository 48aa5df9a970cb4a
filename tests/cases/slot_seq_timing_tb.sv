// slot_seq_timing_tb: the plan's slot timing, clock by clock, in both speeds (break before make, R2).
// Expected outputs are written from the plan's timing, not from the RTL: after the clock edge that samples
// line_start (edge 0), pd falls at edge 1; WAKE is edges 1..80; slot k, clock c is edge 81 + k N + c, with
// s_latch on c = 0, boost on c < 0.4 N, sel[k] on c <= N - 2 and every select open on c = N - 1; pd rises at
// edge 81 + 12 N. Prints "mismatches = N" (every output of every edge compared) and "edges = N".
`timescale 1ns / 1ps
module slot_seq_timing_tb;
  logic clk = 0, rst_n = 0, line_start = 0, eco = 0;
  logic [11:0] sel;
  logic boost, pd, eco_q, s_latch, overrun;
  int mismatches = 0, edges = 0;

  slot_seq dut (.clk, .rst_n, .line_start, .eco, .sel, .boost, .pd, .eco_q, .s_latch, .overrun);

  always #20 clk = ~clk;

  // one line: line_start high for two clocks, then every edge from 0 to the end compared
  task automatic run_line(input bit economy);
    int n, nb, e, k, c;
    logic [11:0] x_sel;
    logic x_pd, x_boost, x_sl;
    n  = economy ? 60 : 30;
    nb = economy ? 24 : 12;
    eco = economy;
    @(negedge clk) line_start = 1;
    @(posedge clk);                  // edge 0: samples line_start
    #1;
    for (e = 0; e <= 81 + 12 * n + 4; e++) begin
      if (e == 2) line_start = 0;
      x_pd = (e == 0) || (e >= 81 + 12 * n);
      x_sel = '0; x_boost = 0; x_sl = 0;
      if (e >= 81 && e < 81 + 12 * n) begin
        k = (e - 81) / n;
        c = (e - 81) % n;
        x_sel[k] = (c <= n - 2);
        x_boost = (c < nb);
        x_sl = (c == 0);
      end
      edges++;
      if (pd !== x_pd || sel !== x_sel || boost !== x_boost || s_latch !== x_sl || eco_q !== economy
          || overrun !== 1'b0) begin
        mismatches++;
        if (mismatches <= 10)
          $display("edge %0d (eco %0d): pd %b sel %b boost %b s_latch %b, expected %b %b %b %b", e, economy,
                   pd, sel, boost, s_latch, x_pd, x_sel, x_boost, x_sl);
      end
      @(posedge clk);
      #1;
    end
  endtask

  initial begin
    #55 rst_n = 1;
    repeat (3) @(posedge clk);
    #1;
    if (pd !== 1'b1 || sel !== '0 || boost !== 1'b0) mismatches++;  // reset state
    run_line(0);
    run_line(1);
    $display("edges = %0d", edges);
    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
