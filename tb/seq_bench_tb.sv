// seq_bench_tb: self-checking bench of the slot sequencer (rtl/slot_seq.sv) driving the channel's
// real-number model (model/channel_model.sv, ECO from eco_q), 25 MHz clock.
// Plusargs: +vdda=V (the corner's supply) and +channel_params=FILE (read by the model; benches/seq_bench.py
// gives the file that the model bench's block runs wrote at the same corner).
//
// Checks, each miss one failure line "FAIL <t> ns: <what>":
//  - clock by clock, every output against the plan of rtl/slot_seq.sv's header, from an independent
//    reference of that plan (line_start edge, ARM, WAKE_CLKS, N_SLOTS slots of N_FAST or N_ECO clocks,
//    eco sampled at line_start, sticky overrun, asynchronous reset);
//  - break before make: never two selects closed, and at least GAP_NS with every select open between one
//    select opening and the next closing;
//  - boost: rises with s_latch and covers 0.4 of each slot (0.4 N clocks), slot by slot;
//  - blanking: pd high and every select open outside a line; a line keeps pd low for WAKE_CLKS + 12 N
//    clocks and drives the 12 columns in order, once each;
//  - overrun: a line_start during a line sets overrun and the line goes on unchanged;
//  - eco: set between lines the next line takes it; changed during a line it does not act;
//  - reset mid-line: every output at its reset value 0.5 ns after rst_n falls, the next line normal;
//  - through the model: each driven column within ERR_MAX_V of its tap level as its select falls, the tap
//    level from the slot's code, 0.3 + c (VDDA - 0.6) / 255.
// Stimulus: seven lines (fast, economy, fast with an overrun, economy, fast cut by a reset in slot 7, fast
// with line_start held past its end, economy); the first takes every column from the model's discharged
// start to code 0, later lines swing the columns full scale in both phases or take random codes (fixed seed).
// Ends with "columns_checked = N", "edges_checked = N", "worst_err_mv = X" and "failures = N"; a run that
// checked another number of columns than its stimulus drives counts that as a failure too.
`timescale 1ns / 1ps
module seq_bench_tb;
  // ---- the plan (rtl/slot_seq.sv) and the specification's figures ----
  localparam int  N_SLOTS    = 12;     // columns per channel
  localparam int  WAKE_CLKS  = 80;     // pd low, every select open, before slot 1
  localparam int  N_FAST     = 30;     // clocks per slot, fast (1.2 us)
  localparam int  N_ECO      = 60;     // clocks per slot, economy (2.4 us)
  localparam real BOOST_FRAC = 0.4;    // boost covers the first 0.4 of each slot
  localparam real T_CLK      = 40.0;   // ns, 25 MHz
  localparam real GAP_NS     = T_CLK;  // designed break-before-make gap: one clock with every select open
  localparam real ERR_MAX_V  = 0.010;  // V, a column's error against its tap level as its select falls
  localparam real T_TAP_NS   = 10.0;   // ns, the tap level follows s_latch (the DAC's second latch), as in the line benches
  localparam int  MAX_PRINT  = 200;    // failure lines printed of the named checks; all are counted
  localparam int  MAX_PRINT_PLAN = 50; // of the clock-by-clock comparison, which repeats one slip at every edge
  localparam int  SEED       = 11;     // fixed seed of the random codes

  // ---- the sequencer and the model ----
  logic clk = 1'b0, rst_n, line_start = 1'b0, eco = 1'b0;
  logic [N_SLOTS-1:0] sel;
  logic boost, pd, eco_q, s_latch, overrun;
  real vdda, vin = 0.3, bufout;
  real col1, col2, col3, col4, col5, col6, col7, col8, col9, col10, col11, col12;

  slot_seq dut (.clk, .rst_n, .line_start, .eco, .sel, .boost, .pd, .eco_q, .s_latch, .overrun);

  channel_model u_model (
      .vdda, .vin, .sel, .boost, .pd, .eco(eco_q), .bufout,
      .col1, .col2, .col3, .col4, .col5, .col6, .col7, .col8, .col9, .col10, .col11, .col12
  );

  always #(T_CLK / 2) clk = ~clk;      // rising edges at 20 + 40 k ns

  function automatic real col_v(input int k);
    case (k)
      0: return col1;   1: return col2;   2: return col3;   3: return col4;
      4: return col5;   5: return col6;   6: return col7;   7: return col8;
      8: return col9;   9: return col10; 10: return col11; 11: return col12;
      default: return 0.0;
    endcase
  endfunction

  function automatic real tap_level(input int code);
    return 0.3 + code * (vdda - 0.6) / 255.0;
  endfunction

  // ---- failures ----
  int failures = 0;
  int printed = 0, printed_plan = 0;
  function automatic void fail(input string what);
    failures++;
    if (printed++ < MAX_PRINT) $display("FAIL %0.1f ns: %s", $realtime, what);
  endfunction
  function automatic void fail_plan(input string what);
    failures++;
    if (printed_plan++ < MAX_PRINT_PLAN) $display("FAIL %0.1f ns: %s", $realtime, what);
  endfunction

  // ---- independent reference of the plan, one step a clock edge ----
  bit          ref_active = 0;         // inside a line (from the edge that takes line_start to pd's rise)
  int          ref_e = 0;              // edges since the one that took line_start
  int          ref_n = N_FAST;         // clocks per slot of the present (or last) line
  logic        ref_ls = 1'b0;          // line_start at the previous edge
  logic        ref_eco_q = 1'b0, ref_overrun = 1'b0;
  int          edges_checked = 0;

  always @(negedge rst_n) begin
    ref_active = 0;
    ref_ls = 1'b0;
    ref_eco_q = 1'b0;
    ref_overrun = 1'b0;
    #0.5;                              // "at once": half a nanosecond after rst_n falls, clock or not
    if (pd !== 1'b1 || sel !== '0 || boost !== 1'b0 || s_latch !== 1'b0 || eco_q !== 1'b0 || overrun !== 1'b0)
      fail($sformatf("reset: pd %b sel %b boost %b s_latch %b eco_q %b overrun %b, not the reset state",
                     pd, sel, boost, s_latch, eco_q, overrun));
  end

  // expected outputs at this edge, then the outputs 1 ns after it
  logic [N_SLOTS-1:0] x_sel, sel_prev = '0;
  logic x_pd, x_boost, x_sl;
  real  t_fall = -1.0e9;               // ns, the last time a select was seen open after being closed
  real  t_boost_rise = 0.0, t_sl_rise = 0.0;
  logic boost_prev = 1'b0, sl_prev = 1'b0, pd_prev = 1'b1;
  real  t_pd_fall = 0.0;
  int   line_n = N_FAST;               // clocks per slot of the line the outputs show
  int   slots_in_line = 0;             // s_latch pulses since pd fell
  int   next_col = 0;                  // the column the next slot must drive

  always @(posedge clk) begin
    logic start;
    int k, c, nb;
    if (rst_n === 1'b1) begin
      start = line_start && !ref_ls;
      ref_ls = line_start;
      if (ref_active) begin
        ref_e++;
        if (start) ref_overrun = 1'b1;
        if (ref_e >= 1 + WAKE_CLKS + N_SLOTS * ref_n) ref_active = 0;
      end else if (start) begin
        ref_active = 1;
        ref_e = 0;
        ref_eco_q = eco;
        ref_n = eco ? N_ECO : N_FAST;
      end
    end
    nb = int'(BOOST_FRAC * ref_n);
    x_sel = '0;
    x_boost = 1'b0;
    x_sl = 1'b0;
    x_pd = !ref_active || ref_e == 0;
    if (ref_active && ref_e >= 1 + WAKE_CLKS) begin
      k = (ref_e - 1 - WAKE_CLKS) / ref_n;
      c = (ref_e - 1 - WAKE_CLKS) % ref_n;
      x_sel[k] = (c <= ref_n - 2);
      x_boost = (c < nb);
      x_sl = (c == 0);
    end
    #1;
    if (rst_n !== 1'b1) begin
      x_sel = '0; x_boost = 1'b0; x_sl = 1'b0; x_pd = 1'b1;
    end
    edges_checked++;
    if (pd !== x_pd || sel !== x_sel || boost !== x_boost || s_latch !== x_sl || eco_q !== ref_eco_q
        || overrun !== ref_overrun)
      fail_plan($sformatf({"plan: pd %b sel %b boost %b s_latch %b eco_q %b overrun %b; ",
                      "expected %b %b %b %b %b %b (edge %0d of the line)"},
                     pd, sel, boost, s_latch, eco_q, overrun, x_pd, x_sel, x_boost, x_sl, ref_eco_q,
                     ref_overrun, ref_e));
    check_timing();
  end

  // ---- timing in ns, from the outputs alone (the line's N from the reference) ----
  task automatic check_timing();
    logic [N_SLOTS-1:0] rises, falls;
    real now = $realtime;
    rises = sel & ~sel_prev;
    falls = ~sel & sel_prev;
    if ($countones(sel) > 1) fail($sformatf("break before make: selects %b closed at once", sel));
    if (falls != '0) t_fall = now;
    if (rises != '0 && now - t_fall < GAP_NS - 0.001)
      fail($sformatf("break before make: select %b closed %0.1f ns after the last one opened, under %0.1f ns",
                     rises, now - t_fall, GAP_NS));
    if (pd === 1'b1 && (sel !== '0 || boost !== 1'b0 || s_latch !== 1'b0))
      fail($sformatf("blanking: pd high with sel %b boost %b s_latch %b", sel, boost, s_latch));
    // a line: pd low for WAKE_CLKS + 12 N clocks, 12 slots, columns in order
    if (pd_prev === 1'b1 && pd === 1'b0) begin
      t_pd_fall = now;
      line_n = ref_n;
      slots_in_line = 0;
      next_col = 0;
    end
    if (pd_prev === 1'b0 && pd === 1'b1 && rst_n === 1'b1) begin
      if (now - t_pd_fall != (WAKE_CLKS + N_SLOTS * line_n) * T_CLK)
        fail($sformatf("line: pd low for %0.1f ns, expected %0.1f ns", now - t_pd_fall,
                       (WAKE_CLKS + N_SLOTS * line_n) * T_CLK));
      if (slots_in_line != N_SLOTS)
        fail($sformatf("line: %0d slots, expected %0d", slots_in_line, N_SLOTS));
    end
    if (rises != '0) begin
      if (rises != (1 << next_col)) fail($sformatf("line: select %b closed, expected column %0d", rises, next_col + 1));
      next_col++;
    end
    // slot length and boost as fractions of the line's slot
    if (!sl_prev && s_latch === 1'b1) begin
      if (slots_in_line > 0 && now - t_sl_rise != line_n * T_CLK)
        fail($sformatf("slot: %0.1f ns from one s_latch to the next, expected %0.1f ns", now - t_sl_rise,
                       line_n * T_CLK));
      if (slots_in_line == 0 && now - t_pd_fall != WAKE_CLKS * T_CLK)
        fail($sformatf("wake: first slot %0.1f ns after pd fell, expected %0.1f ns", now - t_pd_fall,
                       WAKE_CLKS * T_CLK));
      if (rises == '0) fail("slot: s_latch with no select closing");
      t_sl_rise = now;
      slots_in_line++;
    end
    if (!boost_prev && boost === 1'b1) begin
      t_boost_rise = now;
      if (s_latch !== 1'b1) fail("boost: rose without s_latch, not at the start of a slot");
    end
    if (boost_prev === 1'b1 && boost === 1'b0 && rst_n === 1'b1) begin
      if ((now - t_boost_rise) / (line_n * T_CLK) - BOOST_FRAC > 1.0e-9
          || (now - t_boost_rise) / (line_n * T_CLK) - BOOST_FRAC < -1.0e-9)
        fail($sformatf("boost: %0.1f ns, %0.3f of the slot, expected %0.1f", now - t_boost_rise,
                       (now - t_boost_rise) / (line_n * T_CLK), BOOST_FRAC));
    end
    sel_prev = sel;
    boost_prev = boost;
    sl_prev = s_latch;
    pd_prev = pd;
  endtask

  // ---- the tap and the columns through the model ----
  // codes of a line: the model's columns start discharged, so the first line takes every column to code 0
  // (0.3 V, the bottom of the code range); after it, full-scale lines of opposite phase swing each column
  // 0.3 V <-> VDDA - 0.3 V, the specification's step (mid-scale in slots 5 and 9, as in the line benches)
  localparam int CODES_ZERO = 0, FULL_A = 1, FULL_B = 2, RANDOM = 3;
  int   pattern = CODES_ZERO;
  int   seed = SEED;
  int   slot_code [N_SLOTS];
  int   columns_checked = 0;
  real  worst_err = 0.0;

  function automatic int code_for(input int k);
    case (pattern)
      CODES_ZERO: return 0;
      FULL_A:     return (k == 4 || k == 8) ? 128 : ((k % 2 == 0) ? 255 : 0);
      FULL_B:     return (k == 4 || k == 8) ? 128 : ((k % 2 == 0) ? 0 : 255);
      default:    return $unsigned($random(seed)) % 256;
    endcase
  endfunction

  always @(posedge s_latch) begin
    int k;
    #0.1;
    k = -1;
    for (int j = 0; j < N_SLOTS; j++) if (sel[j] === 1'b1) k = j;
    if (k >= 0) begin
      slot_code[k] = code_for(k);
      #(T_TAP_NS - 0.1) vin = tap_level(slot_code[k]);
    end
  end

  for (genvar g = 0; g < N_SLOTS; g++) begin : g_col
    always @(negedge sel[g]) begin
      real v, err;
      if (rst_n === 1'b1) begin     // a select opened by the reset is no settled column
        v = col_v(g);
        err = v - tap_level(slot_code[g]);
        columns_checked++;
        if (err < 0 ? -err > worst_err : err > worst_err) worst_err = err < 0 ? -err : err;
        if (err > ERR_MAX_V || err < -ERR_MAX_V)
          fail($sformatf("column %0d at %0.4f V as its select opened, tap %0.4f V (code %0d, eco %b): %0.1f mV",
                         g + 1, v, tap_level(slot_code[g]), slot_code[g], eco_q, 1.0e3 * err));
      end
    end
  end

  // ---- stimulus ----
  task automatic start_line(input logic e, input int hold_clks, input int pat);
    @(negedge clk);
    pattern = pat;
    eco = e;
    line_start = 1'b1;
    repeat (hold_clks) @(negedge clk);
    line_start = 1'b0;
  endtask

  task automatic end_of_line();
    wait (pd === 1'b0);
    @(posedge pd);
  endtask

  task automatic blank(input int clks);
    repeat (clks) @(negedge clk);
  endtask

  localparam int LINES_FULL = 6;                    // lines run to their end
  localparam int SLOTS_BEFORE_RESET = 6;            // slots of line 5 completed before its reset
  localparam int COLUMNS_EXPECTED = LINES_FULL * N_SLOTS + SLOTS_BEFORE_RESET;
  localparam int LINE_FAST_CLKS = 1 + WAKE_CLKS + N_SLOTS * N_FAST;  // from the edge that takes line_start to pd's rise

  initial begin
    if (!$value$plusargs("vdda=%f", vdda)) begin
      $display("FAIL: no +vdda=V given");
      $display("failures = 1");
      $finish;
    end
    #1 rst_n = 1'b0;                                 // a clean falling edge for the sequencer and the checks
    #99 rst_n = 1'b1;                                // released at 100 ns, between clock edges
    blank(5);
    // 1. fast line, every column to code 0
    start_line(1'b0, 2, CODES_ZERO);
    end_of_line();
    // 2. eco set between lines: an economy line, full scale; eco cleared in slot 6 must not act on it
    blank(10);
    eco = 1'b1;
    blank(20);
    start_line(1'b1, 2, FULL_A);
    @(posedge sel[5]) blank(7);
    eco = 1'b0;
    end_of_line();
    // 3. eco cleared during line 2: this line is fast; a line_start with eco high in slot 4 sets overrun and
    //    changes nothing; line_start held for 50 clocks is one start; full scale, opposite phase
    blank(30);
    start_line(1'b0, 50, FULL_B);
    @(posedge sel[3]) blank(11);
    start_line(1'b1, 2, FULL_B);
    end_of_line();
    if (overrun !== 1'b1) fail("overrun: not set by a line_start during line 3");
    // 4. economy line right after an overrun, random codes
    blank(3);
    start_line(1'b1, 2, RANDOM);
    end_of_line();
    // 5. fast line, reset in slot 7 a quarter clock after a falling edge: everything back at once (checked as rst_n falls)
    blank(50);
    start_line(1'b0, 2, RANDOM);
    @(posedge sel[SLOTS_BEFORE_RESET]) blank(12);
    #(T_CLK / 4) rst_n = 1'b0;
    #(3 * T_CLK) rst_n = 1'b1;
    // 6. after the reset: a fast line with line_start held high past its end (one edge, one line: no second
    //    line, no overrun), then an economy line two clocks after line_start falls; full scale, both phases
    blank(40);
    start_line(1'b0, LINE_FAST_CLKS + 30, FULL_A);
    if (pd !== 1'b1) fail("line_start held high: a second line started without a rising edge");
    blank(2);
    start_line(1'b1, 2, FULL_B);
    end_of_line();
    blank(20);
    if (overrun !== 1'b0) fail("overrun: set with no line_start during a line since the reset");
    if (columns_checked != COLUMNS_EXPECTED)
      fail($sformatf("bench: %0d columns checked, the stimulus drives %0d", columns_checked, COLUMNS_EXPECTED));
    $display("columns_checked = %0d", columns_checked);
    $display("edges_checked = %0d", edges_checked);
    $display("worst_err_mv = %0.3f", 1.0e3 * worst_err);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hang is a failure: the stimulus ends well inside this
  initial begin
    #2_000_000;
    fail("bench: time-out at 2 ms");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
