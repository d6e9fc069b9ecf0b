`timescale 1ns/1ps

// gt_seq reset test
//
// Power-up with PD low: the flops and the clock gate's latch start at X (Icarus), then the
// flops at X again and at random values (fixed seed) put into u_dut's state, with CLK32
// running, stopped low and stopped high, FR at 0 or 1 (held through the run), OVR1 = OVR2 = 0.
// PD then rises for 2 ps to 3 periods: with the clock running at any phase, its fall kept 20 ns
// or more from a rising edge; with the clock stopped, the clock stays stopped through PD and
// 2 periods after it. Then the clock runs past the wake's READY. Counts come from the RTL.
//
// From PD's rising edge on, the seven outputs are sampled 1 ps after every input change, 1 ps
// before every clock edge and every T/8 while the clock is stopped: an X or Z counts in
// unknown_outputs; a known value other than the reset values during PD (FS = 1, the others 0)
// and the wake after it counts in failures. The wake, n rising edges after PD falls: FS = 1
// for n < N_FS; with FR = 0 READY1 = READY2 = 1 from n = N_FS + N_RDY; with FR = 1 BST1 = BST2
// = 1 for N_FS <= n < N_FS + N_BST and READYn = 1 from n = N_FS + N_BST + N_FADE; RS1 = RS2 = 0.
// Prints `unknown_outputs`, `checks` and `failures` at the end, no figure if it stops short.
module tb_gt_seq_reset;

    localparam real HALF  = 15258.790;   // ns, CLK32 half period (32.768 kHz on the 2 ps grid)
    localparam real T     = 2.0 * HALF;
    localparam real STEP  = 3814.698;    // ns, sample interval while the clock is stopped (T/8)
    localparam int  RUNS  = 40;          // random starts a clock mode
    localparam real LIMIT = 1.0e5 * T;   // watchdog

    logic clk, pd, fr, ovr1, ovr2;
    wire  fs, rs1, rs2, bst1, bst2, ready1, ready2;

    gt_seq u_dut (.clk(clk), .pd(pd), .fr(fr), .ovr1(ovr1), .ovr2(ovr2), .fs(fs),
                  .rs1(rs1), .rs2(rs2), .bst1(bst1), .bst2(bst2), .ready1(ready1), .ready2(ready2));

    int n_fs, n_rdy, n_bst, n_fade, wake_len;   // from the RTL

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
        logic [6:0] o, e;
        int x;
        if (!watch) return;
        o = {fs, rs1, rs2, bst1, bst2, ready1, ready2};
        if (pd === 1'b1) begin
            e = 7'b1000000;
        end else begin
            e[6]   = (n < n_fs);
            e[5:4] = 2'b00;
            e[3:2] = {2{fr && n >= n_fs && n < n_fs + n_bst}};
            e[1:0] = {2{fr ? (n >= n_fs + n_bst + n_fade) : (n >= n_fs + n_rdy)}};
        end
        checks += 7;
        x = 0;
        for (int i = 0; i < 7; i++) x += (o[i] !== 1'b0 && o[i] !== 1'b1);
        unknown += x;
        if (x != 0 && unknown <= 20)
            $display("unknown at %0.3f ns: pd=%b fr=%b  fs rs1 rs2 bst1 bst2 rdy1 rdy2 = %b", $realtime, pd, fr, o);
        for (int i = 0; i < 7; i++)
            if ((o[i] === 1'b0 || o[i] === 1'b1) && o[i] !== e[i]) begin
                failures++;
                if (failures <= 20)
                    $display("wrong at %0.3f ns: pd=%b fr=%b  fs rs1 rs2 bst1 bst2 rdy1 rdy2 = %b, expected %b, %0d edges since release",
                             $realtime, pd, fr, o, e, n);
                break;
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
        n_fs     = u_dut.N_FS;
        n_rdy    = u_dut.N_RDY;
        n_bst    = u_dut.N_BST;
        n_fade   = u_dut.N_FADE;
        wake_len = n_fs + n_bst + n_fade;
        clk  = 1'b0;
        pd   = 1'b0;
        fr   = 1'b0;
        ovr1 = 1'b0;
        ovr2 = 1'b0;
        for (int mode = 0; mode < 3; mode++)
            for (int r = 0; r <= RUNS; r++) begin
                watch = 1'b0;
                #0.002;
                fr = (r % 2 == 1);
                if (r == 0) begin
                    if (mode != 0) begin          // the first run keeps Icarus' own X
                        u_dut.fs_q  = 1'bx;
                        u_dut.rs_q  = 'x;
                        u_dut.bst_q = 'x;
                        u_dut.rdy_q = 'x;
                        u_dut.a_q   = 'x;
                        u_dut.b_q   = 'x;
                        u_dut.lo_q  = 'x;
                    end
                end else begin
                    u_dut.fs_q  = 1'(urand(0, 1));
                    u_dut.rs_q  = 2'(urand(0, 3));
                    u_dut.bst_q = 2'(urand(0, 3));
                    u_dut.rdy_q = 2'(urand(0, 3));
                    u_dut.a_q   = 2'(urand(0, 3));
                    u_dut.b_q   = 2'(urand(0, 3));
                    u_dut.lo_q  = urand(0, 1023);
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
                    repeat (2 * (int'($ceil(fall / T)) + wake_len + 4)) half();
                end else begin
                    // stopped: PD rises and falls with the clock held, which then stays
                    // 2 periods more before it runs
                    clk = (mode == 2);
                    stop(urand(1, 8));
                    pd = 1'b1;
                    #(w) pd = 1'b0;
                    stop(16);
                    repeat (2 * (wake_len + 4)) half();
                end
            end
        watch = 1'b0;
        $display("unknown_outputs = %0d", unknown);
        report();
    end

endmodule
