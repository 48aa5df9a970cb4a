// slot_seq_cosim: slot_seq with one input vector and one output vector, for ngspice's d_cosim (Icarus).
// d_cosim maps its node lists MSB first:
//   a_seq [clk rst_n line_start eco]
//   + [overrun s_latch eco_q pd boost sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1]
//   + seq_model
// gives din[3] = clk, din[0] = eco, dout[16] = overrun, dout[11] = sel12, dout[0] = sel1.
`timescale 1ns / 1ps
module slot_seq_cosim (
    input  logic [3:0]  din,   // {clk, rst_n, line_start, eco}
    output logic [16:0] dout   // {overrun, s_latch, eco_q, pd, boost, sel[11:0]}
);

  logic [11:0] sel;
  logic boost, pd, eco_q, s_latch, overrun;

  slot_seq u_seq (
      .clk       (din[3]),
      .rst_n     (din[2]),
      .line_start(din[1]),
      .eco       (din[0]),
      .sel       (sel),
      .boost     (boost),
      .pd        (pd),
      .eco_q     (eco_q),
      .s_latch   (s_latch),
      .overrun   (overrun)
  );

  assign dout = {overrun, s_latch, eco_q, pd, boost, sel};

endmodule
