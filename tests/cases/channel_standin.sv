// channel_standin: a test fixture with channel_model's ports, for the tests of tb/seq_bench_tb.sv's own
// checks (tests/test_seq_bench.py); not a model of the channel. A selected column (pd low) follows
// vin + offset with a 20 ns time constant, so it is settled well inside any slot and lands exactly
// offset away from its tap: the bench must pass it at |offset| < 10 mV and fail every column above.
// The offset comes from the plusarg +standin_offset_mv=X (default 0).
`timescale 1ns / 1ps
module channel_model (
    input  real         vdda,
    input  real         vin,
    input  logic [11:0] sel,
    input  logic        boost,
    input  logic        pd,
    input  logic        eco,
    output real         bufout,
    output real         col1, col2, col3, col4, col5, col6,
    output real         col7, col8, col9, col10, col11, col12
);
  localparam real DT_NS  = 0.5;   // step, ns
  localparam real TAU_NS = 20.0;  // the column's time constant, ns
  real offset_v = 0.0;
  real c [12];

  initial begin
    real mv;
    if ($value$plusargs("standin_offset_mv=%f", mv)) offset_v = 1.0e-3 * mv;
    foreach (c[k]) c[k] = 0.0;
  end

  always #(DT_NS) begin
    bufout = pd ? 0.0 : vin + offset_v;
    foreach (c[k]) if (sel[k] === 1'b1 && pd === 1'b0) c[k] = c[k] + (bufout - c[k]) * DT_NS / TAU_NS;
    col1 = c[0]; col2 = c[1]; col3 = c[2];  col4 = c[3];  col5 = c[4];   col6 = c[5];
    col7 = c[6]; col8 = c[7]; col9 = c[8]; col10 = c[9]; col11 = c[10]; col12 = c[11];
  end
endmodule
