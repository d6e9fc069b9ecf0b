`timescale 1ns/1ps

// gt_seq logic bench
//
// Reference: rising CLK32 edges counted since PD fell (strictly later edges).
// FS = 1 while PD is high and until the 16th edge; READY = 1 from the 32nd
// edge until PD rises. PD falling within W = 10 ns of a rising edge (before
// it, after it or with it) may count that edge or lose it: either count
// passes, but one and the same for FS and READY. Elsewhere exactly 16 and 32.
//
// Checks: 1 ps after every change of PD or CLK32, 1 ps before every clock
// edge, and every T/8 while the clock is stopped. Stimulus lands on even
// picoseconds and checks on odd ones, so no check shares a time step with an
// input change.
//
// Cases: PD pulses of 2 ps to 7 periods over the clock's phase; PD releases
// around a rising edge; PD during the wake at every edge count; the clock
// stopped high and low at every count; a random run (fixed seed).
// Prints `checks = M` and `failures = N` at the end, no figure if it stops short.
module tb_gt_seq;

    localparam real HALF  = 15258.790;   // ns, CLK32 half period (32.768 kHz on the 2 ps grid)
    localparam real T     = 2.0 * HALF;
    localparam real W     = 10.0;        // ns, near-edge window: dfrtp_1 recovery, removal <= 4.4 ns (ss_n40C_1v60)
    localparam real STEP  = 3814.698;    // ns, check interval while the clock is stopped (T/8)
    localparam real LIMIT = 2.0e5 * T;   // watchdog

    logic clk, pd;
    wire  fs, ready;

    gt_seq u_dut (.clk(clk), .pd(pd), .fs(fs), .ready(ready));

    // ---- reference model ----
    real t_fall = -1.0e12;   // last PD fall
    real t_rise = -1.0e12;   // last rising CLK32 edge
    int  n      = 0;         // rising edges strictly after t_fall, PD low
    int  alt    = 0;         // other count a near-edge release allows: +1, -1 or 0

    int  checks = 0, failures = 0;
    int  near = 0, fs_falls = 0, ready_rises = 0;
    bit  on = 0;

    always @(negedge pd) begin
        t_fall = $realtime;
        n      = 0;
        alt    = ($realtime - t_rise <= W) ? 1 : 0;   // an edge at or just before: may count
        near  += alt;
    end

    always @(posedge clk) begin
        if (pd === 1'b0) begin
            if ($realtime == t_fall) begin            // edge in the release's own time step
                if (alt == 0) near++;
                alt = 1;
            end else begin
                n++;
                if (n == 1 && $realtime - t_fall <= W) begin   // first edge just after: may be lost
                    alt = -1;
                    near++;
                end
            end
        end
        t_rise = $realtime;
    end

    function automatic bit agrees(input int k);
        return (fs === (k < 16)) && (ready === (k >= 32));
    endfunction

    task automatic check();
        bit a, b, ok;
        if (!on) return;
        checks++;
        if (pd !== 1'b0) begin
            ok = (fs === 1'b1) && (ready === 1'b0);
        end else begin
            a = agrees(n);
            b = (alt != 0) && agrees(n + alt);
            if (a && !b) alt = 0;
            if (b && !a) begin
                n  += alt;
                alt = 0;
            end
            ok = a || b;
        end
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.3f ns: pd=%b fs=%b ready=%b, %0d edges since PD fell%s",
                         $realtime, pd, fs, ready, n, (alt != 0) ? $sformatf(" (or %0d)", n + alt) : "");
        end
    endtask


    always @(negedge fs)   if (on) fs_falls++;
    always @(posedge ready) if (on) ready_rises++;

    // ---- stimulus: the clock from this thread, PD by delayed assignments ----
    int seed = 32'h5E9_1A7;

    `include "tb_gt_seq_util.svh"

    task automatic periods(input int k);
        repeat (2 * k) half();
    endtask

    // PD high from now + at for w (both on the grid)
    task automatic pd_pulse(input real at, input real w);
        pd <= #(grid(at)) 1'b1;
        pd <= #(grid(at + w)) 1'b0;
    endtask

    function automatic int span(input real x);   // whole periods covering x
        return int'($ceil(x / T));
    endfunction

    // Every case starts and ends just after a falling edge: the next rising edge
    // is HALF away. From a rising edge R1 = now + HALF, PD falls at R1 + T/4,
    // so the k-th counted edge is R1 + k T.
    task automatic restart();
        pd_pulse(2.0, HALF + T / 4 - 2.0);
    endtask

    real phases[$];
    real near_rise[15] = '{-20.0, -10.002, -10.0, -9.998, -5.0, -2.0, -0.002, 0.0, 0.002, 2.0,
                           5.0, 9.998, 10.0, 10.002, 20.0};
    real pulse_w[19]   = '{0.002, 0.1, 1.0, 2.0, 3.0, 5.0, 10.0, 100.0, 1000.0, T / 4, HALF,
                           T - 10.0, T - 0.002, T, T + 10.0, 1.5 * T, 2.0 * T, 3.3 * T, 7.0 * T};
    real releases[25]  = '{-40.0, -20.0, -12.0, -10.002, -10.0, -9.998, -7.0, -5.0, -3.0, -1.0,
                           -0.004, -0.002, 0.0, 0.002, 0.004, 1.0, 3.0, 5.0, 7.0, 9.998, 10.0,
                           10.002, 12.0, 20.0, 40.0};
    int  held[3]       = '{1, 2, 4};
    real cuts[10]      = '{0.0, 0.002, 2.0, 10.002, T / 4, HALF, HALF + T / 4, T - 10.002,
                           T - 2.0, T - 0.002};
    real cut_w[3]      = '{3.0, HALF, 1.3 * T};

    initial begin
        #(LIMIT);
        $fatal(1, "time-out: the bench did not reach its end");
    end

    initial begin
        clk = 1'b0;
        pd  = 1'b0;
        #0.002 pd = 1'b1;
        #0.002 on = 1'b1;
        restart();
        periods(36);

        // ---- PD pulses from the run state: width against phase ----
        // phase of PD's rise, ns from a rising edge: 24 over the period and near the edge
        for (int k = 0; k < 24; k++) phases.push_back(grid((k + 0.5) * T / 24.0) - HALF);
        foreach (near_rise[i]) phases.push_back(near_rise[i]);
        foreach (pulse_w[j])
            foreach (phases[i]) begin
                pd_pulse(HALF + phases[i], pulse_w[j]);
                periods(span(HALF + phases[i] + pulse_w[j]) + 34);
            end

        // ---- PD releases around a rising edge, after 1, 2 and 4 periods high ----
        foreach (held[j])
            foreach (releases[i]) begin
                pd_pulse(T / 4, HALF - T / 4 + held[j] * T + releases[i]);
                periods(held[j] + 36);
            end

        // ---- PD during the wake at every edge count: phase after edge k, width ----
        for (int k = 0; k <= 35; k++)
            foreach (cuts[i])
                foreach (cut_w[j]) begin
                    if (k == 0 && cuts[i] <= T / 4) continue;   // before the release
                    restart();
                    pd_pulse(HALF + k * T + cuts[i], cut_w[j]);
                    periods(span(HALF + k * T + cuts[i] + cut_w[j]) + 34);
                end

        // ---- clock stopped high and low after edge k, 5 periods; PD alone or a PD pulse inside ----
        for (int lvl = 0; lvl < 2; lvl++)
            for (int k = 0; k <= 35; k++)
                for (int v = 0; v < 3; v++) begin
                    restart();
                    repeat (1 + 2 * k + lvl) half();      // lvl 0: high after edge k; 1: low after it
                    if (v == 1) pd_pulse(1.3 * T, (k % 2) ? 2.0 * T : 3.0);   // reset and release while stopped
                    if (v == 2) pd_pulse(0.5 * T, 10.0 * T);                  // released after the restart
                    stop(40);
                    if (lvl == 0) half();
                    periods(v == 2 ? 44 : 36);
                end

        // ---- random run: pulses, stops, runs (fixed seed) ----
        for (int s = 0; s < 1500; s++) begin
            int  r;
            real at, w, f;
            r = urand(0, 99);
            if (r < 45) begin
                if (urand(0, 3) == 0) begin                       // release near a rising edge
                    f  = HALF + urand(0, 4) * T + frand(-2.0 * W, 2.0 * W);
                    at = frand(0.002, f - 0.002);
                    w  = f - at;
                end else begin
                    at = (urand(0, 3) == 0) ? HALF + frand(-2.0 * W, 2.0 * W) : frand(0.002, T);
                    w  = 0.002 * 10.0 ** frand(0.0, $log10(8.0 * T / 0.002));
                end
                pd_pulse(at, w);
                periods(span(at + w) + urand(0, 40));
            end else if (r < 60) begin
                int m, lvl;
                lvl = urand(0, 1);
                m   = urand(1, 160);
                if (lvl) half();
                if (urand(0, 1)) begin
                    at = frand(0.002, m * STEP);
                    w  = 0.002 * 10.0 ** frand(0.0, $log10(4.0 * T / 0.002));
                    pd_pulse(at, w);
                end else begin
                    at = 0.0;
                    w  = 0.0;
                end
                stop(m);
                if (lvl) half();
                periods(span(at + w - m * STEP) + 1);
            end else begin
                periods(urand(1, 40));
            end
        end
        restart();
        periods(36);

        on = 1'b0;
        $display("near_edge_releases = %0d", near);
        $display("fs_falls = %0d", fs_falls);
        $display("ready_rises = %0d", ready_rises);
        report();
    end

endmodule
