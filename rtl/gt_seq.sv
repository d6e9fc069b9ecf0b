`timescale 1ns/1ps

// gt_seq: wake-up and fast-restore sequencer of the Gull-Tail amplifier
//
// Wake (PD falls). FS = 1 until the N_FS-th (16th) rising edge of CLK32 after PD falls, then 0.
//   FR = 0: READY1 = READY2 = 1 N_RDY (16) edges after FS falls. No restore ever.
//   FR = 1: BST1 = BST2 = 1 from the edge on which FS falls for N_BST edges; READYn = 1
//   N_FADE edges after BST falls. FR as it stood at the 15th edge (its synchronised sample)
//   decides which; a change of FR after that leaves the wake as it started.
// Restore of channel n (FR = 1, READYn = 1). OVRn & FR goes through a two-flop synchroniser
//   (a, b): a holds the sample of the last edge, b the one before. With both 1, an excursion
//   seen at two successive edges, the next edge starts the restore: READYn = 0 and RSn = 1 for
//   N_RS (8) edges, then BSTn = 1 for N_BST edges, then READYn = 1 N_FADE edges after BST falls.
//   OVRn is not looked at meanwhile. The edge on which READYn rises takes a new first sample and
//   clears b, so a lasting overload restores again two edges after READY: never faster than once
//   a sequence.
// One sequence at a time. A trigger of the other channel while a sequence runs drops that
//   channel's READY at once and waits; its restore starts on the edge on which the running
//   sequence's READY rises. Both channels triggered on one edge run one sequence together.
//   Neither channel's restore touches the other's RS, BST or READY. A sequence under way, or a
//   restore waiting, runs to its end whatever FR does; FR = 0 only stops new triggers.
// PD (active high) is the asynchronous reset: FS = 1, RSn = BSTn = READYn = 0 at once. Hold PD
//   at 1 while VDD ramps. A short pulse resets; PD during a sequence restarts the wake.
// CLK32 reaches the flops through the kit's clock gate, enabled by PD = 0: in power-down no flop
//   is clocked. A stopped clock leaves every output where it is.
//
// Flops: 16. FS, RSn, BSTn, READYn: one flop each, which drives its pin (7). The count: CW = 7
//   bits, down from N - 1 to 0 in each phase; its LW = 5 low bits are flops of their own, its
//   two top bits are the synchroniser flops of a channel out of READY (channel 1 if it is, else
//   channel 2): that channel does not look at OVR, and only one sequence counts at a time. With
//   both channels out of READY after the wake, channel 2's synchroniser says which of the two
//   waits (mk). During the wake's FS phase channel 2's first flop synchronises FR.
//   A channel-2 power-down input would wake channel 2 as a waiting channel-2 restore (the
//   state exists: READY2 = 0, restore to start when no sequence runs); its release needs a
//   flop of its own, which the 16 leave no room for.
// Release of PD is not synchronised: from the reset state (N_FS - 1 odd) only the count's bit 0
//   and channel 2's FR sample have next states that differ from their present ones, so a release
//   close to an edge can at worst lose that one edge. A clock-gate latch that closes as PD falls
//   can give a runt first edge; it acts on those two flops alone, each of which settles to either
//   value.
// Metastability. OVRn reaches the logic only through channel n's first flop (an), FR only
//   through the first flops (as OVRn & FR; during FS as FR itself into a2). A change close to an
//   edge can leave such a flop metastable; it settles within nanoseconds, and nothing reads it
//   until the next edge, 30.5 us later. It can: take the old or the new value,
//   so an excursion's first sighting (and so the restore) moves by one edge, or an excursion
//   that covers exactly two edges is missed. It cannot: start a restore from one sighting (the
//   trigger needs a and b, two edges' samples), reach a pin within the period (every pin is a
//   flop clocked by the next edge), or make the flops that read it disagree, short of
//   staying unresolved for a whole period.
module gt_seq (
    input  logic clk,      // CLK32, 32.768 kHz
    input  logic pd,       // power-down, active high, asynchronous reset
    input  logic fr,       // fast restore enabled when high
    input  logic ovr1,     // channel 1's OUT outside its window (asynchronous)
    input  logic ovr2,     // channel 2's OUT outside its window (asynchronous)
    output logic fs,       // fast-settle switches closed when high (wake)
    output logic rs1,      // channel 1's restore switches closed when high
    output logic rs2,
    output logic bst1,     // channel 1's boost on when high
    output logic bst2,
    output logic ready1,   // channel 1's output valid when high
    output logic ready2
);

    // counts, in rising edges of CLK32 (30.52 us)
    localparam int N_FS   = 16;    // wake: PD's fall to FS's fall, 457..488 us
    localparam int N_RDY  = 16;    // wake with FR = 0: FS's fall to READY, 488 us
    localparam int N_RS   = 8;     // restore switches, 244 us
    localparam int N_BST  = 64;    // boost, 1.95 ms
    localparam int N_FADE = 128;   // boost's end to READY, 3.9 ms

    localparam int N_MAX = (N_FADE > N_BST ? N_FADE : N_BST) > (N_FS > N_RS ? N_FS : N_RS)
                         ? (N_FADE > N_BST ? N_FADE : N_BST) : (N_FS > N_RS ? N_FS : N_RS);
    localparam int CW    = $clog2(N_MAX > N_RDY ? N_MAX : N_RDY);   // count width
    localparam int LW    = CW - 2;                                 // the count's own flops

    localparam logic [CW-1:0] L_FS   = CW'(N_FS - 1);
    localparam logic [CW-1:0] L_RDY  = CW'(N_RDY - 1);
    localparam logic [CW-1:0] L_RS   = CW'(N_RS - 1);
    localparam logic [CW-1:0] L_BST  = CW'(N_BST - 1);
    localparam logic [CW-1:0] L_FADE = CW'(N_FADE - 1);

    // channel 2's synchroniser with both channels out of READY after the wake
    localparam logic [1:0] MK_JOIN  = 2'b00;   // one sequence for both (channel 1's count)
    localparam logic [1:0] MK_WAIT1 = 2'b01;   // channel 1 waits for channel 2's sequence
    localparam logic [1:0] MK_WAIT2 = 2'b10;   // channel 2 waits for channel 1's sequence

    // ---- clock gate: CLK32 to the flops only while PD = 0 ----
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk), .GATE(~pd), .GCLK(gclk));

    // ---- state (16 flops) ----
    logic          fs_q;              // FS
    logic [2:1]    rs_q, bst_q, rdy_q;
    logic [2:1]    a_q, b_q;          // per channel: synchroniser, count's top, or mk
    logic [LW-1:0] lo_q;              // count, low bits

    // ---- decode ----
    logic          nr1, nr2, busy, both, z, ph_rs, ph_bst, ph_end, free;
    logic [1:0]    top, mk;
    logic [CW-1:0] cnt;
    logic [2:1]    wt, trig, start, hold, inseq;

    assign nr1    = ~rdy_q[1];
    assign nr2    = ~rdy_q[2];
    assign busy   = nr1 | nr2;                         // a sequence runs (the wake included)
    assign both   = nr1 & nr2 & ~fs_q;
    assign mk     = {a_q[2], b_q[2]};
    assign wt[1]  = both & (mk == MK_WAIT1);           // waiting for the other's sequence
    assign wt[2]  = both & (mk == MK_WAIT2);
    assign inseq  = ~rdy_q & ~wt;                      // in the running sequence
    assign top    = nr1 ? {a_q[1], b_q[1]} : {a_q[2], b_q[2]};
    assign cnt    = {top, lo_q};
    assign z      = (cnt == '0);
    assign ph_rs  = |rs_q;
    assign ph_bst = |bst_q;
    assign ph_end = busy & ~fs_q & ~ph_rs & ~ph_bst & z;   // READY's edge
    assign free   = ~busy | ph_end;                    // no sequence after this edge
    assign trig   = rdy_q & a_q & b_q;                 // two successive sightings
    assign start  = (trig & {2{free}}) | (wt & {2{ph_end}});
    assign hold   = trig & ~{2{free}};                 // READY drops, restore waits

    // ---- next state ----
    logic          fs_d;
    logic [2:1]    rs_d, bst_d, rdy_d, a_d, b_d;
    logic [CW-1:0] cnt_d;
    logic          s1, s2;                             // new samples of OVR & FR

    assign s1 = ovr1 & fr;
    assign s2 = ovr2 & fr;

    always @(*) begin
        fs_d  = fs_q;
        rs_d  = rs_q;
        bst_d = bst_q;
        rdy_d = rdy_q;
        cnt_d = cnt;

        // the running sequence
        if (busy) begin
            if (!z) begin
                cnt_d = cnt - 1'b1;
            end else if (fs_q) begin                   // wake: FS falls
                fs_d = 1'b0;
                if (a_q[2]) begin                      // FR, synchronised
                    bst_d = 2'b11;
                    cnt_d = L_BST;
                end else begin
                    cnt_d = L_RDY;
                end
            end else if (ph_rs) begin                  // RS to BST
                rs_d  = 2'b00;
                bst_d = rs_q;
                cnt_d = L_BST;
            end else if (ph_bst) begin                 // BST to the fade
                bst_d = 2'b00;
                cnt_d = L_FADE;
            end else begin                             // READY
                rdy_d = rdy_q | inseq;
            end
        end

        // restores that start, and triggers that wait
        rdy_d = rdy_d & ~start & ~hold;
        rs_d  = rs_d | start;
        if (|start) cnt_d = L_RS;

        // channel 1's flops: synchroniser while READY, else the count's top
        if (!rdy_d[1]) {a_d[1], b_d[1]} = cnt_d[CW-1 -: 2];
        else           {a_d[1], b_d[1]} = {s1, rdy_q[1] & a_q[1]};

        // channel 2's: synchroniser while READY, the count's top while channel 1 is READY,
        // FR's synchroniser during FS, else mk
        if (rdy_d[2])       {a_d[2], b_d[2]} = {s2, rdy_q[2] & a_q[2]};
        else if (rdy_d[1])  {a_d[2], b_d[2]} = cnt_d[CW-1 -: 2];
        else if (fs_d)      {a_d[2], b_d[2]} = {fr, 1'b0};
        else if (hold[1] | (wt[1] & ~ph_end)) {a_d[2], b_d[2]} = MK_WAIT1;
        else if (hold[2] | (wt[2] & ~ph_end)) {a_d[2], b_d[2]} = MK_WAIT2;
        else                {a_d[2], b_d[2]} = MK_JOIN;
    end

    always_ff @(posedge gclk or posedge pd) begin
        if (pd) begin
            fs_q  <= 1'b1;
            rs_q  <= 2'b00;
            bst_q <= 2'b00;
            rdy_q <= 2'b00;
            lo_q  <= L_FS[LW-1:0];
            a_q   <= {1'b0, L_FS[CW-1]};
            b_q   <= {1'b0, L_FS[CW-2]};
        end else begin
            fs_q  <= fs_d;
            rs_q  <= rs_d;
            bst_q <= bst_d;
            rdy_q <= rdy_d;
            lo_q  <= cnt_d[LW-1:0];
            a_q   <= a_d;
            b_q   <= b_d;
        end
    end

    // every pin from one flop: no decode reaches a pin
    assign fs     = fs_q;
    assign rs1    = rs_q[1];
    assign rs2    = rs_q[2];
    assign bst1   = bst_q[1];
    assign bst2   = bst_q[2];
    assign ready1 = rdy_q[1];
    assign ready2 = rdy_q[2];

endmodule
