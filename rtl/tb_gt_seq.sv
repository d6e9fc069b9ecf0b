`timescale 1ns/1ps

// gt_seq logic bench
//
// Reference: a model of its own, one mode and one edge count per channel (no shared counter),
// stepped on every rising CLK32 edge with PD low. Counts come from the RTL's localparams.
//   Wake: FS for N_FS edges after PD falls; then, by FR as sampled on the edge before,
//   BST for N_BST edges and a fade of N_FADE, or a wait of N_RDY; then READY.
//   READY: OVRn & FR sampled on each edge, from the edge on which READY rose. Two successive
//   samples of 1 trigger on the next edge: RS for N_RS edges, BST for N_BST, a fade of N_FADE,
//   READY, if the other channel is READY (or triggers too, or its READY rises on that edge);
//   else READY falls and the channel waits until the other's READY rises, then its RS starts.
// An input change within W before an edge, or with it, may or may not be seen on that edge; a
// PD release within W of an edge may count that edge or lose it. The model keeps every state
// that such choices allow, and each check keeps those that agree with the outputs: a check with
// none that agrees is a failure.
//
// Checks: 1 ps after every input change, 1 ps before every clock edge, and every T/8 while the
// clock is stopped. Stimulus lands on even picoseconds and checks on odd ones.
//
// Cases: the wake with FR = 0 and 1, FR changed at every phase around the 13th to 17th edges;
// PD released around a rising edge; OVR pulses of 0.3 to 3 periods at every phase on each
// channel; the second channel's excursion offset from the first's by every edge near the start,
// near the boost's end and near READY, every 7 edges elsewhere (together, waiting in each
// phase, at READY's edge); a lasting overload on one and on both; FR changed during each phase;
// PD pulses in each phase; the clock stopped high and low in each phase with inputs moving; a
// random run (fixed seed).
// Prints `checks = M` and `failures = N` at the end, no figure if it stops short.
module tb_gt_seq;

    localparam real HALF  = 15258.790;   // ns, CLK32 half period (32.768 kHz on the 2 ps grid)
    localparam real T     = 2.0 * HALF;
    localparam real W     = 10.0;        // ns, near-edge window: dfrtp_1 recovery, removal <= 4.4 ns (ss_n40C_1v60)
    localparam real STEP  = 3814.698;    // ns, check interval while the clock is stopped (T/8)
    localparam real LIMIT = 2.0e6 * T;   // watchdog
    localparam int  MAXH  = 64;          // model states kept at most

    logic clk, pd, fr, ovr1, ovr2;
    wire  fs, rs1, rs2, bst1, bst2, ready1, ready2;

    gt_seq u_dut (.clk(clk), .pd(pd), .fr(fr), .ovr1(ovr1), .ovr2(ovr2), .fs(fs),
                  .rs1(rs1), .rs2(rs2), .bst1(bst1), .bst2(bst2), .ready1(ready1), .ready2(ready2));

    // counts, from the RTL
    int n_fs, n_rdy, n_rs, n_bst, n_fade;

    // ---- reference model ----
    // state: [0] FS, [1] FR sample of the wake, channel c at 8 + 20 (c - 1): [3:0] mode,
    // [15:4] edges left in the phase, [16] last sample, [17] the sample before
    localparam int M_FS = 0, M_RS = 1, M_BST = 2, M_FADE = 3, M_READY = 4, M_WAIT = 5;
    typedef logic [47:0] st_t;

    function automatic int  md(input st_t s, input int c); return s[8 + 20 * (c - 1) +: 4];  endfunction
    function automatic int  lf(input st_t s, input int c); return s[12 + 20 * (c - 1) +: 12]; endfunction
    function automatic bit  s0(input st_t s, input int c); return s[24 + 20 * (c - 1)];       endfunction
    function automatic bit  s1(input st_t s, input int c); return s[25 + 20 * (c - 1)];       endfunction

    function automatic st_t chan(input st_t s, input int c, input int m, input int l,
                                 input bit a, input bit b);
        s[8 + 20 * (c - 1) +: 4]  = 4'(m);
        s[12 + 20 * (c - 1) +: 12] = 12'(l);
        s[24 + 20 * (c - 1)]      = a;
        s[25 + 20 * (c - 1)]      = b;
        return s;
    endfunction

    function automatic st_t reset_state();
        st_t s = '0;
        s[0] = 1'b1;
        s = chan(s, 1, M_FS, n_fs, 0, 0);
        s = chan(s, 2, M_FS, n_fs, 0, 0);
        return s;
    endfunction

    // outputs {fs, rs1, rs2, bst1, bst2, ready1, ready2}
    function automatic logic [6:0] outs(input st_t s);
        return {s[0], md(s, 1) == M_RS, md(s, 2) == M_RS, md(s, 1) == M_BST, md(s, 2) == M_BST,
                md(s, 1) == M_READY, md(s, 2) == M_READY};
    endfunction

    // one rising edge with PD low; o1, o2: OVR1, OVR2 as seen; f: FR as seen
    function automatic st_t step(input st_t x, input bit o1, input bit o2, input bit f);
        st_t y = x;
        bit  ends [1:2];
        bit  smp  [1:2];
        smp[1] = o1 & f;
        smp[2] = o2 & f;
        for (int c = 1; c <= 2; c++) ends[c] = (md(x, c) == M_FADE) && (lf(x, c) == 1);
        for (int c = 1; c <= 2; c++) begin
            int m = 3 - c;
            case (md(x, c))
                M_FS:
                    if (lf(x, c) == 1) y = x[1] ? chan(y, c, M_BST, n_bst, 0, 0)
                                                : chan(y, c, M_FADE, n_rdy, 0, 0);
                    else y = chan(y, c, M_FS, lf(x, c) - 1, 0, 0);
                M_RS:
                    if (lf(x, c) == 1) y = chan(y, c, M_BST, n_bst, 0, 0);
                    else y = chan(y, c, M_RS, lf(x, c) - 1, 0, 0);
                M_BST:
                    if (lf(x, c) == 1) y = chan(y, c, M_FADE, n_fade, 0, 0);
                    else y = chan(y, c, M_BST, lf(x, c) - 1, 0, 0);
                M_FADE:
                    if (lf(x, c) == 1) y = chan(y, c, M_READY, 0, smp[c], 0);
                    else y = chan(y, c, M_FADE, lf(x, c) - 1, 0, 0);
                M_READY:
                    if (s0(x, c) && s1(x, c)) begin
                        if (md(x, m) == M_READY || ends[m]) y = chan(y, c, M_RS, n_rs, 0, 0);
                        else y = chan(y, c, M_WAIT, 0, 0, 0);
                    end else begin
                        y = chan(y, c, M_READY, 0, smp[c], s0(x, c));
                    end
                M_WAIT:
                    if (ends[m]) y = chan(y, c, M_RS, n_rs, 0, 0);
                default: ;
            endcase
        end
        if (md(x, 1) == M_FS) begin
            if (lf(x, 1) == 1) y[0] = 1'b0;
            y[1] = f;                                  // FR sample, after its use
        end else begin
            y[1] = 1'b0;
        end
        return y;
    endfunction

    // the states the model allows
    st_t H [0:MAXH-1];
    int  nh = 0;
    st_t G [0:MAXH-1];
    int  ng = 0;

    task automatic add(input st_t s);
        for (int i = 0; i < ng; i++) if (G[i] == s) return;
        if (ng == MAXH) $fatal(1, "reference model: more than %0d states", MAXH);
        G[ng++] = s;
    endtask

    task automatic take();
        for (int i = 0; i < ng; i++) H[i] = G[i];
        nh = ng;
        ng = 0;
    endtask

    // last change of each asynchronous input, for the near-edge window
    real t_ovr1 = -1.0e12, t_ovr2 = -1.0e12, t_fr = -1.0e12;
    always @(ovr1) t_ovr1 = $realtime;
    always @(ovr2) t_ovr2 = $realtime;
    always @(fr)   t_fr   = $realtime;

    real t_fall = -1.0e12;   // last PD fall
    real t_rise = -1.0e12;   // last rising CLK32 edge
    int  checks = 0, failures = 0, near = 0, edges = 0;
    int  restores1 = 0, restores2 = 0, waits = 0, fs_falls = 0;
    logic [6:0] o_last = '0;
    bit  on = 0;

    // every state stepped with every input value that the window allows
    task automatic step_all(input bit keep);
        bit v1[2], v2[2], vf[2];
        int k1, k2, kf;
        k1 = ($realtime - t_ovr1 <= W) ? 2 : 1;
        k2 = ($realtime - t_ovr2 <= W) ? 2 : 1;
        kf = ($realtime - t_fr   <= W) ? 2 : 1;
        v1[0] = ovr1; v1[1] = ~ovr1;
        v2[0] = ovr2; v2[1] = ~ovr2;
        vf[0] = fr;   vf[1] = ~fr;
        for (int i = 0; i < nh; i++) begin
            if (keep) add(H[i]);
            for (int a = 0; a < k1; a++)
                for (int b = 0; b < k2; b++)
                    for (int f = 0; f < kf; f++)
                        add(step(H[i], v1[a], v2[b], vf[f]));
        end
        take();
    endtask

    always @(posedge pd) begin
        nh = 0;
        add(reset_state());
        take();
    end

    always @(negedge pd) begin
        t_fall = $realtime;
        nh = 0;
        add(reset_state());
        take();
        if ($realtime - t_rise <= W) begin             // an edge at or just before: may count
            near++;
            step_all(1'b1);
        end
    end

    always @(posedge clk) begin
        if (pd === 1'b0 && $realtime != t_fall) begin
            bit first;
            first = ($realtime - t_fall <= W);         // first edge just after: may be lost
            if (first) near++;
            edges++;
            step_all(first);
        end
        t_rise = $realtime;
    end

    task automatic check();
        logic [6:0] o;
        int k;
        if (!on) return;
        checks++;
        o = {fs, rs1, rs2, bst1, bst2, ready1, ready2};
        if (pd === 1'b0 && o_last[1] && !o[1] && !o[5]) waits++;   // READY1 fell, RS1 did not rise: waiting
        if (pd === 1'b0 && o_last[0] && !o[0] && !o[4]) waits++;
        o_last = o;
        k = 0;
        for (int i = 0; i < nh; i++) if (outs(H[i]) === o) H[k++] = H[i];
        if (k > 0) begin
            nh = k;
        end else begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.3f ns: pd=%b fr=%b ovr=%b%b  fs rs1 rs2 bst1 bst2 rdy1 rdy2 = %b, model %b%s",
                         $realtime, pd, fr, ovr1, ovr2, o, outs(H[0]), (nh > 1) ? " (or others)" : "");
        end
    endtask

    always @(negedge fs)   if (on) fs_falls++;
    always @(posedge rs1)  if (on) restores1++;
    always @(posedge rs2)  if (on) restores2++;

    // ---- stimulus: the clock from this thread, the other inputs by delayed assignments ----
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

    // OVRc high from now + at for w
    task automatic ovr_pulse(input int c, input real at, input real w);
        if (c == 1) begin
            ovr1 <= #(grid(at)) 1'b1;
            ovr1 <= #(grid(at + w)) 1'b0;
        end else begin
            ovr2 <= #(grid(at)) 1'b1;
            ovr2 <= #(grid(at + w)) 1'b0;
        end
    endtask

    task automatic fr_at(input real at, input bit v);
        fr <= #(grid(at)) v;
    endtask

    function automatic int span(input real x);   // whole periods covering x
        return int'($ceil(x / T));
    endfunction

    // Every case starts and ends just after a falling edge: the next rising edge is HALF away.
    // wake(f): PD pulse, released T/4 after the next rising edge R1 (so the k-th counted edge is
    // R1 + k T), FR = f, and the clock run until both channels are READY.
    int wake_len;   // edges from PD's fall to READY with FR = 1
    task automatic wake(input bit f);
        fr = f;
        pd_pulse(2.0, HALF + T / 4 - 2.0);
        periods(1 + (f ? wake_len : n_fs + n_rdy) + 1);
    endtask

    int seq_len;    // edges of one restore, RS to READY
    real phases[$];
    real near_edge[13] = '{-20.0, -10.002, -10.0, -9.998, -5.0, -2.0, -0.002, 0.0, 0.002, 2.0,
                           5.0, 10.002, 20.0};

    initial begin
        #(LIMIT);
        $fatal(1, "time-out: the bench did not reach its end");
    end

    initial begin
        n_fs   = u_dut.N_FS;
        n_rdy  = u_dut.N_RDY;
        n_rs   = u_dut.N_RS;
        n_bst  = u_dut.N_BST;
        n_fade = u_dut.N_FADE;
        wake_len = n_fs + n_bst + n_fade;
        seq_len  = n_rs + n_bst + n_fade;
        $display("counts: N_FS = %0d, N_RDY = %0d, N_RS = %0d, N_BST = %0d, N_FADE = %0d",
                 n_fs, n_rdy, n_rs, n_bst, n_fade);
        for (int k = 0; k < 24; k++) phases.push_back(grid((k + 0.5) * T / 24.0));
        foreach (near_edge[i]) phases.push_back(near_edge[i] < 0 ? T + near_edge[i] : near_edge[i]);

        clk  = 1'b0;
        pd   = 1'b0;
        fr   = 1'b0;
        ovr1 = 1'b0;
        ovr2 = 1'b0;
        #0.002 pd = 1'b1;
        #0.002 on = 1'b1;

        // ---- the wake, FR = 0 and 1; FR changed around the 15th and 16th edges ----
        wake(1'b0);
        wake(1'b1);
        for (int e = 13; e <= 17; e++)
            foreach (phases[i])
                for (int v = 0; v < 2; v++) begin
                    fr = v;
                    pd_pulse(2.0, HALF + T / 4 - 2.0);
                    // R1 = HALF from now; edge e at HALF + e T
                    fr_at(HALF + (e - 1) * T + phases[i], !v);
                    periods(2 + wake_len);
                end

        // ---- PD released around a rising edge, after 1 and 2 periods high ----
        for (int h = 1; h <= 2; h++)
            foreach (near_edge[i]) begin
                fr = h[0];
                pd_pulse(T / 4, HALF - T / 4 + h * T + near_edge[i]);
                periods(h + 2 + wake_len);
            end

        // ---- one channel: OVR pulses of every width and phase ----
        for (int c = 1; c <= 2; c++)
            foreach (phases[i])
                for (int w = 0; w < 7; w++) begin
                    real wd;
                    wd = (w == 0) ? 0.3 * T : (w == 1) ? T - 0.002 : (w == 2) ? T : (w == 3) ? T + 0.002
                       : (w == 4) ? 1.5 * T : (w == 5) ? 2.0 * T : 3.0 * T;
                    wake(1'b1);
                    ovr_pulse(c, HALF + phases[i], wd);
                    periods(span(HALF + phases[i] + wd) + seq_len + 4);
                end

        // ---- both channels: the second's excursion at every offset from the first's ----
        wake(1'b1);
        for (int d = -3; d <= seq_len + 4; d += (d < 12 || d > seq_len - 12 ||
                                               (d > n_rs + n_bst - 4 && d < n_rs + n_bst + 4)) ? 1 : 7)
            for (int c = 1; c <= 2; c++) begin
                real p;
                p = phases[urand(0, phases.size() - 1)];
                ovr_pulse(c, HALF + T / 3, 2.5 * T);
                if (d >= 0) ovr_pulse(3 - c, HALF + T / 3 + d * T + p - T / 3, 2.5 * T);
                else        ovr_pulse(3 - c, HALF + T / 3 + d * T + p, 2.5 * T);
                periods(d + 2 * seq_len + 8 + (d < 0 ? 3 : 0));
            end

        // ---- a lasting overload on one and on both, then its end ----
        for (int c = 0; c < 3; c++) begin
            if (c != 1) ovr1 <= #(grid(HALF + 0.4 * T)) 1'b1;
            if (c != 0) ovr2 <= #(grid(HALF + 0.7 * T)) 1'b1;
            periods(4 * seq_len + 10);
            ovr1 <= #(grid(0.2 * T)) 1'b0;
            ovr2 <= #(grid(0.9 * T)) 1'b0;
            periods(2 * seq_len + 6);
        end

        // ---- FR changed during each phase of a restore and of a wait ----
        foreach (phases[i])
            for (int k = 0; k < 6; k++) begin
                int at;
                at = (k == 0) ? 1 : (k == 1) ? 3 : (k == 2) ? 3 + n_rs : (k == 3) ? 3 + n_rs + n_bst / 2
                   : (k == 4) ? 3 + n_rs + n_bst + n_fade / 2 : 3 + seq_len;
                fr = 1'b1;
                ovr_pulse(1, HALF + T / 5, 2.2 * T);
                ovr_pulse(2, HALF + 2.3 * T, 2.2 * T);
                fr_at(HALF + at * T + phases[i], 1'b0);
                fr_at(HALF + (at + 3) * T + phases[i], 1'b1);
                periods(2 * seq_len + 12);
            end
        fr = 1'b1;

        // ---- PD pulses in each phase of a restore and a wait ----
        for (int k = 0; k < 8; k++)
            for (int j = 0; j < 4; j++) begin
                int  at;
                real w;
                at = (k == 0) ? 2 : (k == 1) ? 4 : (k == 2) ? 3 + n_rs : (k == 3) ? 3 + n_rs + n_bst / 2
                   : (k == 4) ? 3 + n_rs + n_bst : (k == 5) ? 3 + seq_len - 1 : (k == 6) ? 3 + seq_len
                   : 3 + seq_len + n_rs;
                w  = (j == 0) ? 0.002 : (j == 1) ? 3.0 : (j == 2) ? HALF : 2.3 * T;
                ovr_pulse(1, HALF + T / 5, 2.2 * T);
                ovr_pulse(2, HALF + 2.3 * T, 2.2 * T);
                pd_pulse(HALF + at * T + phases[urand(0, phases.size() - 1)], w);
                periods(at + 2 + wake_len + 4);
            end

        // ---- clock stopped high and low in each phase, inputs moving while stopped ----
        for (int lvl = 0; lvl < 2; lvl++)
            for (int k = 0; k < 7; k++)
                for (int v = 0; v < 4; v++) begin
                    int at;
                    at = (k == 0) ? 2 : (k == 1) ? 4 : (k == 2) ? 3 + n_rs : (k == 3) ? 3 + n_rs + n_bst
                       : (k == 4) ? 3 + seq_len - 1 : (k == 5) ? 3 + seq_len + 3 : 3 + 2 * seq_len + 4;
                    ovr_pulse(1, HALF + T / 5, 2.2 * T);
                    ovr_pulse(2, HALF + 2.3 * T, 2.2 * T);
                    repeat (2 * at + 1 + lvl) half();   // lvl 0: high after edge at; 1: low after it
                    if (v == 1) ovr_pulse(urand(1, 2), STEP, 30 * STEP);       // an excursion while stopped
                    if (v == 2) begin                                          // FR off and on while stopped
                        fr_at(STEP, 1'b0);
                        fr_at(30 * STEP, 1'b1);
                    end
                    if (v == 3) pd_pulse(1.3 * T, (k % 2) ? 2.0 * T : 3.0);   // reset and release while stopped
                    stop(40);
                    if (lvl == 0) half();
                    periods(2 * seq_len + wake_len);
                end

        // ---- random run: excursions of any length and phase, FR, PD and stops (fixed seed) ----
        for (int s = 0; s < 3000; s++) begin
            int  r;
            real at, w;
            r = urand(0, 999);
            if (r < 700) begin                                // excursions, one or both channels
                for (int c = 1; c <= 2; c++)
                    if (urand(0, 2) != 0) begin
                        // start and end anywhere, or close to a rising edge (HALF + k T from now)
                        at = (urand(0, 3) == 0) ? HALF + urand(0, 3) * T + frand(-2.0 * W, 2.0 * W)
                                                : frand(0.002, 4.0 * T);
                        w  = 0.002 * 10.0 ** frand(0.0, $log10(300.0 * T / 0.002));
                        if (urand(0, 3) == 0) w = HALF + urand(1, 3) * T + frand(-2.0 * W, 2.0 * W) - at;
                        if (w < 0.002) w = 0.002;
                        ovr_pulse(c, at, w);
                    end
                periods(urand(1, 6) == 1 ? urand(seq_len / 2, 2 * seq_len) : urand(1, 40));
            end else if (r < 780) begin                       // FR off or on
                fr_at(frand(0.002, 2.0 * T), !fr);
                periods(urand(1, 300));
            end else if (r < 880) begin                       // PD pulse
                at = frand(0.002, T);
                w  = 0.002 * 10.0 ** frand(0.0, $log10(8.0 * T / 0.002));
                pd_pulse(at, w);
                periods(span(at + w) + urand(0, 300));
            end else if (r < 960) begin                       // clock stopped
                int m, lvl;
                lvl = urand(0, 1);
                m   = urand(1, 160);
                if (lvl) half();
                if (urand(0, 1)) ovr_pulse(urand(1, 2), frand(0.002, m * STEP), frand(0.002, 2.0 * m * STEP));
                if (urand(0, 3) == 0) begin
                    at = frand(0.002, m * STEP);
                    w  = 0.002 * 10.0 ** frand(0.0, $log10(4.0 * T / 0.002));
                    pd_pulse(at, w);
                end
                stop(m);
                if (lvl) half();
                periods(2);
            end else begin                                    // a long quiet run
                periods(urand(wake_len, 2 * wake_len));
            end
        end
        fr = 1'b1;
        periods(2 * seq_len + wake_len);

        on = 1'b0;
        $display("edges = %0d", edges);
        $display("near_edge_releases = %0d", near);
        $display("fs_falls = %0d", fs_falls);
        $display("restores1 = %0d", restores1);
        $display("restores2 = %0d", restores2);
        $display("ready_falls_waiting = %0d", waits);
        report();
    end

endmodule
