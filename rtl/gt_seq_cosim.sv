`timescale 1ns/1ps

// gt_seq_cosim: gt_seq with one input vector and one output vector, the form
// that ngspice's d_cosim model (simulation="ivlng") connects to.
//
// d_cosim maps the bits of its A-line vectors to a Verilog port MSB first:
//   din  = {pd, clk}     A-line inputs  [ pd    clk ]  (din[1], din[0])
//   dout = {ready, fs}   A-line outputs [ ready fs  ]  (dout[1], dout[0])
module gt_seq_cosim (
    input  logic [1:0] din,   // {pd, clk}
    output logic [1:0] dout   // {ready, fs}
);

    gt_seq u_seq (
        .clk   (din[0]),
        .pd    (din[1]),
        .fs    (dout[0]),
        .ready (dout[1])
    );

endmodule
