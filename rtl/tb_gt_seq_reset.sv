`timescale 1ns/1ps

// gt_seq reset test
//
// Power-up with PD low: the flops start at X (Icarus), then at X again and at
// random values (fixed seed) put into u_dut's cnt, rel and done, with CLK32
// running, stopped low and stopped high. PD then rises for 2 ps to 3 periods:
// with the clock running at any phase, its fall kept 20 ns or more from a
// rising edge; with the clock stopped, the clock stays stopped through PD and
// 2 periods after it. Then the clock runs 36 periods, past FS and READY.
//
// From PD's rising edge on, both outputs are sampled 1 ps after every input
// change, 1 ps before every clock edge and every T/8 while the clock is
// stopped: an X or Z counts in unknown_outputs; a known value other than
// FS = 1, READY = 0 during PD, FS falling on the 16th rising edge after PD
// falls and READY rising on the 32nd, counts in failures.
// Prints `unknown_outputs`, `checks` and `failures` at the end, no figure if it
// stops short.
module tb_gt_seq_reset;

    localparam real HALF  = 15258.790;   // ns, CLK32 half period (32.768 kHz on the 2 ps grid)
    localparam real T     = 2.0 * HALF;
    localparam real STEP  = 3814.698;    // ns, sample interval while the clock is stopped (T/8)
    localparam int  RUNS  = 40;          // random starts a clock mode
    localparam real LIMIT = 2.0e4 * T;   // watchdog

    logic clk, pd;
    wire  fs, ready;

    gt_seq u_dut (.clk(clk), .pd(pd), .fs(fs), .ready(ready));

    int  unknown = 0, checks = 0, failures = 0;
    bit  watch = 0;          // sampling: from PD's rising edge to the end of the run
    int  n     = 0;          // rising edges since PD fell

    always @(posedge pd) begin
        watch = 1'b1;
        n     = 0;
    end
    always @(negedge pd) n = 0;
    always @(posedge clk) if (pd === 1'b0) n++;

    task automatic check();
        logic efs, erdy;
        bit   xfs, xrdy;
        if (!watch) return;
        efs  = (pd === 1'b1) || (n < 16);
        erdy = (pd !== 1'b1) && (n >= 32);
        xfs  = (fs !== 1'b0) && (fs !== 1'b1);
        xrdy = (ready !== 1'b0) && (ready !== 1'b1);
        checks  += 2;
        unknown += xfs + xrdy;
        if (xfs || xrdy) begin
            if (unknown <= 20)
                $display("unknown at %0.3f ns: pd=%b fs=%b ready=%b", $realtime, pd, fs, ready);
        end
        if ((!xfs && fs !== efs) || (!xrdy && ready !== erdy)) begin
            failures++;
            if (failures <= 20)
                $display("wrong at %0.3f ns: pd=%b fs=%b ready=%b, %0d edges since release",
                         $realtime, pd, fs, ready, n);
        end
    endtask


    int seed = 32'h0B5_E77;

    `include "tb_gt_seq_util.svh"

    initial begin
        #(LIMIT);
        $fatal(1, "time-out: the reset test did not reach its end");
    end

    // mode 0: clock running; 1: stopped low; 2: stopped high
    initial begin
        real at, w, fall, ph;
        clk = 1'b0;
        pd  = 1'b0;
        for (int mode = 0; mode < 3; mode++)
            for (int r = 0; r <= RUNS; r++) begin
                watch = 1'b0;
                #0.002;
                if (r == 0) begin
                    if (mode != 0) begin          // the first run keeps Icarus' own X
                        u_dut.cnt  = 4'bxxxx;
                        u_dut.rel  = 1'bx;
                        u_dut.done = 1'bx;
                    end
                end else begin
                    u_dut.cnt  = 4'(urand(0, 15));
                    u_dut.rel  = 1'(urand(0, 1));
                    u_dut.done = 1'(urand(0, 1));
                end
                w = grid(0.002 * 10.0 ** frand(0.0, $log10(3.0 * T / 0.002)));   // PD width, 2 ps to 3 T
                if (mode == 0) begin
                    // running: some periods from the start state, then PD at any phase;
                    // a release within 20 ns of a rising edge moves 40 ns later
                    repeat (2 * urand(0, 4)) half();
                    at   = grid(frand(0.002, T));
                    fall = at + w;
                    ph   = fall - HALF - T * $floor((fall - HALF) / T);   // from the last rising edge
                    if (ph < 20.0 || ph > T - 20.0) fall += 40.0;
                    pd <= #(at) 1'b1;
                    pd <= #(grid(fall)) 1'b0;
                    repeat (2 * (int'($ceil(fall / T)) + 36)) half();
                end else begin
                    // stopped: PD rises and falls with the clock held, which then stays
                    // 2 periods more before it runs
                    clk = (mode == 2);
                    stop(urand(1, 8));
                    pd = 1'b1;
                    #(w) pd = 1'b0;
                    stop(16);
                    repeat (72) half();
                end
            end
        watch = 1'b0;
        $display("unknown_outputs = %0d", unknown);
        report();
    end

endmodule
