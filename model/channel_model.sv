// channel_model: real-number model of one 5 V output channel (buffer, 1:12 demultiplexer, 12 columns).
// Ports are the channel's pins as reals (analog) and logic (the 1.8 V pins, 1 = high).
// Parameters: a text file named by the plusarg +channel_params=FILE, written by the model bench's block
// runs at one corner (benches/model.py); see doc/model.rst for the equations.
// (Interface fixed first; the equations are being written.)
`timescale 1ns / 1ps
module channel_model (
    input  real         vdda,   // V, supply of the buffer and the demultiplexer
    input  real         vin,    // V, the DAC tap's level (the buffer's input draws no current)
    input  logic [11:0] sel,    // sel[k] = 1: gate k+1 closed, column k+1 driven
    input  logic        boost,  // slew enhancement: 1 for the first 0.4 of a slot
    input  logic        pd,     // 1: buffer and bias generator off, BUFOUT high impedance
    input  logic        eco,    // 1: economy bias
    output real         bufout, // V, buffer output
    output real         col1, col2, col3, col4, col5, col6,     // V, each column's near end
    output real         col7, col8, col9, col10, col11, col12   // (demultiplexer side of the ladder)
);
endmodule
