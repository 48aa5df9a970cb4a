// channel_tb: the slot sequencer (rtl/slot_seq.sv) driving the channel model through whole lines, as the
// transistor benches drive the channel (benches/inc/seq_pins.spice, benches/settle.sp):
// clock 25 MHz with rising edges at 20 ns + k 40 ns, rst_n released at 100 ns, line_start high from
// 190 ns for 40 ns and then once every line period (520 clocks fast, 1040 economy); the tap steps to the
// slot's code 10 ns after s_latch with a 20 ns edge (the model's VIN is the tap level: no current flows).
// Plusargs:
//   +channel_params=FILE  the model's parameters (benches/model.py)
//   +stim=FILE            first line "vdda V vddd V"; then one line per channel line:
//                         "eco E" then 12 codes (0..255) then 12 precharge levels in V
//                         (each column's ladder is set to its level as the line starts; -1 leaves it)
//   +result=FILE          one line per driven slot: line slot code target_v col_v mean_v at SELk's fall
//   +wave=FILE            optional: lvl slat SEL2 SEL3 COL2 COL3 mean2 mean3 every WAVE_NS, in ngspice's
//                         wrdata layout (time, value pairs), as benches/settle.sp writes settle.dat
//   +wave_all=FILE        optional: lvl slat SEL1..SEL12 COL1..COL12 mean1..mean12 every WAVE_NS, in the
//                         same layout, as the model bench's step decks write theirs
//   +tstop_ns=T           optional: stop at T ns (else after the last line)
`timescale 1ns / 1ps
module channel_tb;

  localparam int    NCOL     = 12;
  localparam int    MAXLINES = 1024;
  localparam real   T_CLK    = 40.0;   // ns, 25 MHz
  localparam real   T_LS     = 190.0;  // ns, first line_start (as benches/settle.sp)
  localparam int    LINE_CLKS_FAST = 520;  // line period in clocks (architecture.md, Timing)
  localparam real   TAP_DELAY = 10.0;  // ns after s_latch
  localparam real   TAP_EDGE  = 20.0;  // ns
  localparam real   WAVE_NS   = 2.0;   // ns between wave samples

  logic clk = 1'b0, rst_n = 1'b0, line_start = 1'b0, eco_pin = 1'b0;
  logic [NCOL-1:0] sel;
  logic boost, pd, eco_q, s_latch, overrun;
  real vdda, vddd, vin, bufout;
  real col [NCOL];

  slot_seq u_seq (
      .clk(clk), .rst_n(rst_n), .line_start(line_start), .eco(eco_pin),
      .sel(sel), .boost(boost), .pd(pd), .eco_q(eco_q), .s_latch(s_latch), .overrun(overrun));

  channel_model u_ch (
      .vdda(vdda), .vin(vin), .sel(sel), .boost(boost), .pd(pd), .eco(eco_q), .bufout(bufout),
      .col1(col[0]), .col2(col[1]), .col3(col[2]), .col4(col[3]), .col5(col[4]), .col6(col[5]),
      .col7(col[6]), .col8(col[7]), .col9(col[8]), .col10(col[9]), .col11(col[10]), .col12(col[11]));

  // ---- stimulus ----
  int  nlines;
  int  line_eco [MAXLINES];
  int  code [MAXLINES][NCOL];
  real pre [MAXLINES][NCOL];
  int  line_no = -1;   // the line now running
  int  slot_no = -1;   // its slot
  string stim_file, result_file, wave_file, wave_all_file;
  int  fd_res = 0, fd_wave = 0, fd_all = 0;
  real tstop_ns = -1.0;

  function automatic real code_level(input int c);  // the tap's level of code c
    return 0.3 + c * (vdda - 0.6) / 255.0;
  endfunction

  task automatic read_stim();
    int fd, cnt, ival;
    real rval;
    string key;
    fd = $fopen(stim_file, "r");
    if (fd == 0) $fatal(1, "channel_tb: cannot open %s", stim_file);
    cnt = $fscanf(fd, " vdda %g vddd %g", vdda, vddd);
    if (cnt != 2) $fatal(1, "channel_tb: %s: no 'vdda V vddd V' first line", stim_file);
    nlines = 0;
    while (!$feof(fd)) begin
      key = "";
      cnt = $fscanf(fd, " %s", key);
      if (cnt != 1 || key == "") break;
      if (key != "eco") $fatal(1, "channel_tb: %s: line %0d does not start with 'eco'", stim_file, nlines + 1);
      if (nlines == MAXLINES) $fatal(1, "channel_tb: more than %0d lines", MAXLINES);
      if ($fscanf(fd, " %d", ival) != 1) $fatal(1, "channel_tb: %s: garbled eco", stim_file);
      line_eco[nlines] = ival;
      for (int k = 0; k < NCOL; k++) begin
        if ($fscanf(fd, " %d", ival) != 1 || ival < 0 || ival > 255)
          $fatal(1, "channel_tb: %s: line %0d: garbled code", stim_file, nlines + 1);
        code[nlines][k] = ival;
      end
      for (int k = 0; k < NCOL; k++) begin
        if ($fscanf(fd, " %g", rval) != 1)
          $fatal(1, "channel_tb: %s: line %0d: garbled precharge", stim_file, nlines + 1);
        pre[nlines][k] = rval;
      end
      nlines++;
    end
    $fclose(fd);
    if (nlines == 0) $fatal(1, "channel_tb: %s has no line", stim_file);
  endtask

  initial begin
    if (!$value$plusargs("stim=%s", stim_file)) $fatal(1, "channel_tb: no +stim=FILE");
    if (!$value$plusargs("result=%s", result_file)) $fatal(1, "channel_tb: no +result=FILE");
    void'($value$plusargs("tstop_ns=%g", tstop_ns));
    read_stim();
    fd_res = $fopen(result_file, "w");
    if (fd_res == 0) $fatal(1, "channel_tb: cannot write %s", result_file);
    if ($value$plusargs("wave=%s", wave_file)) begin
      fd_wave = $fopen(wave_file, "w");
      if (fd_wave == 0) $fatal(1, "channel_tb: cannot write %s", wave_file);
    end
    if ($value$plusargs("wave_all=%s", wave_all_file)) begin
      fd_all = $fopen(wave_all_file, "w");
      if (fd_all == 0) $fatal(1, "channel_tb: cannot write %s", wave_all_file);
    end
    vin = code_level(code[0][0]);
  end

  // clock: rising edges at 20 ns + k 40 ns; rst_n released at 100 ns
  initial begin
    #(T_CLK / 2.0);
    forever begin
      clk = 1'b1;
      #(T_CLK / 2.0) clk = 1'b0;
      #(T_CLK / 2.0);
    end
  end
  initial #100 rst_n = 1'b1;

  // line_start: one 40 ns pulse a line, every 520 (fast) or 1040 (economy) clocks; each line's
  // columns precharged as it starts (every select is open then)
  initial begin
    #(T_LS);
    for (int l = 0; l < nlines; l++) begin
      eco_pin = 1'(line_eco[l]);
      line_no = l;
      slot_no = -1;
      for (int k = 0; k < NCOL; k++)
        if (pre[l][k] >= 0.0) u_ch.precharge(k + 1, pre[l][k]);
      line_start = 1'b1;
      #(T_CLK) line_start = 1'b0;
      #(LINE_CLKS_FAST * (1 + line_eco[l]) * T_CLK - T_CLK);
    end
    finish_run();
  end

  // the tap: 10 ns after s_latch, a 20 ns ramp to the slot's code
  always @(posedge s_latch) begin : tap
    real v0, v1;
    slot_no++;
    if (line_no >= 0 && slot_no < NCOL) begin
      v0 = vin;
      v1 = code_level(code[line_no][slot_no]);
      #(TAP_DELAY);
      for (int s = 1; s <= 20; s++) begin
        vin = v0 + (v1 - v0) * s / 20.0;
        #(TAP_EDGE / 20.0);
      end
    end
  end

  // the ladder's mean of column k (1..12)
  function automatic real ladder_mean(input int k);
    real s;
    s = 0.0;
    for (int j = 0; j < 5; j++) s += u_ch.n[k - 1][j];
    return s / 5.0;
  endfunction

  // result: each column at its select's fall (the demultiplexer output as the gate opens)
  genvar gk;
  generate
    for (gk = 0; gk < NCOL; gk++) begin : release_k
      always @(negedge sel[gk])
        if (line_no >= 0)
          $fwrite(fd_res, "%0d %0d %0d %.6e %.6e %.6e\n", line_no, gk + 1, code[line_no][gk],
                  code_level(code[line_no][gk]), col[gk], ladder_mean(gk + 1));
    end
  endgenerate

  // wave: the settle bench's signals
  initial begin
    #0;
    if (fd_wave != 0)
      forever begin
        $fwrite(fd_wave, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n",
                $realtime * 1e-9, vin, $realtime * 1e-9, s_latch ? 1.0 : 0.0,
                $realtime * 1e-9, sel[1] ? vddd : 0.0, $realtime * 1e-9, sel[2] ? vddd : 0.0,
                $realtime * 1e-9, col[1], $realtime * 1e-9, col[2],
                $realtime * 1e-9, ladder_mean(2), $realtime * 1e-9, ladder_mean(3));
        #(WAVE_NS);
      end
  end

  // wave_all: every select, every column's near end and its ladder's mean
  initial begin
    #0;
    if (fd_all != 0)
      forever begin
        $fwrite(fd_all, "%.6e %.6e %.6e %.6e", $realtime * 1e-9, vin, $realtime * 1e-9, s_latch ? 1.0 : 0.0);
        for (int k = 0; k < NCOL; k++) $fwrite(fd_all, " %.6e %.6e", $realtime * 1e-9, sel[k] ? vddd : 0.0);
        for (int k = 0; k < NCOL; k++) $fwrite(fd_all, " %.6e %.6e", $realtime * 1e-9, col[k]);
        for (int k = 0; k < NCOL; k++) $fwrite(fd_all, " %.6e %.6e", $realtime * 1e-9, ladder_mean(k + 1));
        $fwrite(fd_all, "\n");
        #(WAVE_NS);
      end
  end

  initial begin
    #1;
    if (tstop_ns > 0.0) begin
      #(tstop_ns - 1.0);
      finish_run();
    end
  end

  task automatic finish_run();
    if (overrun) $fatal(1, "channel_tb: the sequencer flagged an overrun");
    $fclose(fd_res);
    if (fd_wave != 0) $fclose(fd_wave);
    if (fd_all != 0) $fclose(fd_all);
    $finish;
  endtask

endmodule
