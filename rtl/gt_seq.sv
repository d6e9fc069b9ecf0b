`timescale 1ns/1ps

// gt_seq: wake-up sequencer of the Gull-Tail amplifier.
//
// While PD is high, and for 16 rising edges of CLK32 after PD falls, FS is high:
// the fast-settle switches are closed so that the AC-coupled input network
// charges to VREF quickly. On the 16th rising edge FS falls and READY rises.
// At 32.768 kHz the settle window is 16 / 32768 Hz = 488 us after PD falls
// (457 to 488 us, depending on where PD falls within a clock period).
//
// State: a 4-bit edge counter and a done flag, 5 flops. PD is the asynchronous
// reset (active high), so PD during wake restarts the count at once, and a
// stopped clock leaves the outputs in the safe state FS = 1, READY = 0.
module gt_seq (
    input  logic clk,    // CLK32, 32.768 kHz
    input  logic pd,     // power-down, active high, asynchronous
    output logic fs,     // fast-settle switches closed when high
    output logic ready   // output valid when high
);

    logic [3:0] cnt;     // rising edges seen since PD fell, 0..15
    logic       done;    // set on the 16th edge, held until PD

    // Release of PD is not synchronised: from the reset state only cnt[0]
    // has a next state that differs from its present one, so a PD release
    // close to a CLK32 edge can at worst lose that one edge (15 periods
    // instead of 16) and never leaves a mixed count. Once done, the counter
    // holds, so the flops stop toggling in the amplify phase.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            cnt  <= 4'd0;
            done <= 1'b0;
        end else if (!done) begin
            if (cnt == 4'd15)
                done <= 1'b1;
            else
                cnt <= cnt + 4'd1;
        end
    end

    // Outputs from the done flop alone (one inverter for FS): no decode of the
    // counter reaches a pin, so neither output can glitch while it counts.
    assign ready = done;
    assign fs    = ~done;

endmodule
