`timescale 1ns/1ps

// gt_seq_cosim: gt_seq with one input vector and one output vector, the form
// that ngspice's d_cosim model (simulation="ivlng") connects to.
//
// d_cosim maps the bits of its A-line vectors to a Verilog port MSB first:
//   din  = {ovr2, ovr1, fr, pd, clk}                     A-line inputs  [ ovr2 ovr1 fr pd clk ]
//                                                        (din[4] .. din[0])
//   dout = {ready2, ready1, bst2, bst1, rs2, rs1, fs}    A-line outputs [ ready2 ready1 bst2 bst1 rs2 rs1 fs ]
//                                                        (dout[6] .. dout[0])
// Compiled with the kit's Verilog model of the clock gate (Makefile, RTL section).
module gt_seq_cosim (
    input  logic [4:0] din,    // {ovr2, ovr1, fr, pd, clk}
    output logic [6:0] dout    // {ready2, ready1, bst2, bst1, rs2, rs1, fs}
);

    gt_seq u_seq (
        .clk    (din[0]),
        .pd     (din[1]),
        .fr     (din[2]),
        .ovr1   (din[3]),
        .ovr2   (din[4]),
        .fs     (dout[0]),
        .rs1    (dout[1]),
        .rs2    (dout[2]),
        .bst1   (dout[3]),
        .bst2   (dout[4]),
        .ready1 (dout[5]),
        .ready2 (dout[6])
    );

endmodule
