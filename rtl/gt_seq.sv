`timescale 1ns/1ps

// gt_seq: wake-up sequencer of the Gull-Tail amplifier.
//
// While PD is high, and for 16 rising edges of CLK32 after PD falls, FS is high:
// the fast-settle switches are closed so that the AC-coupled input network
// charges to VREF quickly. On the 16th rising edge FS falls: gt_ramp then lets
// the switches go over ~280 us (soft release). READY rises on the 32nd rising
// edge, 16 periods (488 us) after FS, once the ramp has ended.
// At 32.768 kHz FS falls 457 to 488 us after PD falls, and READY 945 to 977 us
// after it, depending on where PD falls within a clock period.
//
// State: a 4-bit edge counter and two flags (rel: FS released; done: READY),
// 6 flops. PD is the asynchronous reset (active high), so PD during wake
// restarts the count at once, and a stopped clock leaves the outputs where
// they are: FS = 1 and READY = 0 before the release.
module gt_seq (
    input  logic clk,    // CLK32, 32.768 kHz
    input  logic pd,     // power-down, active high, asynchronous
    output logic fs,     // fast-settle switches closed when high
    output logic ready   // output valid when high
);

    logic [3:0] cnt;     // rising edges seen since PD fell (or since the release), mod 16
    logic       rel;     // set on the 16th edge: switches released
    logic       done;    // set on the 32nd edge, held until PD

    // Release of PD is not synchronised: from the reset state only cnt[0]
    // has a next state that differs from its present one, so a PD release
    // close to a CLK32 edge can at worst lose that one edge (15 periods
    // instead of 16) and never leaves a mixed count. Once done, the counter
    // holds, so the flops stop toggling in the amplify phase.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            cnt  <= 4'd0;
            rel  <= 1'b0;
            done <= 1'b0;
        end else if (!done) begin
            cnt <= cnt + 4'd1;
            if (cnt == 4'd15) begin
                if (rel)
                    done <= 1'b1;
                else
                    rel <= 1'b1;
            end
        end
    end

    // Outputs from flags alone (one inverter for FS): no decode of the
    // counter reaches a pin, so neither output can glitch while it counts.
    assign ready = done;
    assign fs    = ~rel;

endmodule
