* Gull-Tail sequencer: gt_seq (Icarus, d_cosim) between analog CLK32, PD, FR, OVR1, OVR2

* 1.8 V logic; CLK32 at 32.768 kHz, first rising edge at t = 0. One transient (d_cosim's Icarus
* runs once a process). The counts N_FS, N_RDY, N_RS, N_BST and N_FADE come from rtl/gt_seq.sv
* as the variables n_fs .. n_fade (make check-seq-cosim: ngspice -D); $ROOT from the environment.
* Wake 1, FR = 0: PD falls at 100 us, so the k-th edge after it is edge 3 + k of the clock. FS
*   falls on the 16th (457..489 us after PD), READY1 and READY2 rise N_RDY edges later; RS and
*   BST stay 0.
* Wake 2, FR = 1: PD high again from 38.25 to 40.25 periods (FR rises at 39.25): FS falls on
*   the 16th edge after PD, BST1 and BST2 rise with it for N_BST periods, READY1 and READY2 rise
*   N_FADE periods after BST falls.
* Restore: OVR1 high from 0.3 periods after the sixth edge after that READY, for 3 periods:
*   sampled on two successive edges, it starts channel 1's restore on the next, 2.7 periods
*   after OVR1 rose: READY1 falls, RS1 for N_RS periods, BST1 for N_BST, READY1 N_FADE periods
*   after; channel 2's RS2, BST2 and READY2 do not move meanwhile.
.param vdd=1.8
.param tclk={1/32768}

* Analog drives through 1 kOhm source resistors, as the pins see them.
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n {tclk/2-20n} {tclk})
vpd  pd_src  0 pwl(0 {vdd} 100u {vdd} 100.02u 0 {38.25*tclk} 0 {38.25*tclk+20n} {vdd}
+ {40.25*tclk} {vdd} {40.25*tclk+20n} 0)
vfr  fr_src  0 pulse(0 {vdd} {39.25*tclk} 20n 20n 1 2)
vov1 ov1_src 0 pulse(0 {vdd} 1 20n 20n {3*tclk} 1)
vov2 ov2_src 0 dc 0
rclk clk_src clk 1k
rpd  pd_src  pd  1k
rfr  fr_src  fr  1k
rov1 ov1_src ovr1 1k
rov2 ov2_src ovr2 1k

* Analog to digital at mid-supply, 10 ns bridge delay (not the 1 ns default).
.model seq_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10n fall_delay=10n)
aadc [ovr2 ovr1 fr pd clk] [d_ovr2 d_ovr1 d_fr d_pd d_clk] seq_adc

* The sequencer: inputs [ovr2 ovr1 fr pd clk] = din[4:0], outputs
* [ready2 ready1 bst2 bst1 rs2 rs1 fs] = dout[6:0] (d_cosim maps a vector port MSB first).
* The path is relative to the repository root, the working directory during the transient.
.model seq_vlog d_cosim(simulation="ivlng" sim_args=["build/rtl/gt_seq_cosim.vvp"] delay=1n)
aseq [d_ovr2 d_ovr1 d_fr d_pd d_clk] [d_ready2 d_ready1 d_bst2 d_bst1 d_rs2 d_rs1 d_fs] seq_vlog

* Digital to analog, rail to rail with 20 ns edges.
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n)
adac [d_ready2 d_ready1 d_bst2 d_bst1 d_rs2 d_rs1 d_fs] [ready2 ready1 bst2 bst1 rs2 rs1 fs] seq_dac
rl1 fs     0 1meg
rl2 rs1    0 1meg
rl3 rs2    0 1meg
rl4 bst1   0 1meg
rl5 bst2   0 1meg
rl6 ready1 0 1meg
rl7 ready2 0 1meg

.control
set num_threads=1
* counts from the RTL (variables given by ngspice -D)
let n_fs = $n_fs
let n_rdy = $n_rdy
let n_rs = $n_rs
let n_bst = $n_bst
let n_fade = $n_fade
let tclk = 1/32768
let us = 1e6
* ngspice lowercases the quoted strings of a .model line, so an absolute path
* in sim_args breaks on a root with capitals. Control lines keep their case:
* the repository root is made the working directory while d_cosim loads and
* runs the .vvp, then the previous one is restored.
set here = "`pwd`"

* OVR1 from 0.3 periods after the sixth edge after wake 2's READY (edge 40 + N_FS + N_BST + N_FADE)
let e_rdy = 40 + n_fs + n_bst + n_fade
let t_ovr = (e_rdy + 6.3) * tclk
alter @vov1[pulse] = [ 0 1.8 $&t_ovr 20n 20n 98.3u 1 ]
let tstop = (e_rdy + 8 + n_rs + n_bst + n_fade + 3) * tclk
let t_w2 = 38 * tclk
cd "$ROOT"
tran 0.2u $&tstop
cd "$here"

* ---- wake 1, FR = 0 ----
* times at mid-supply; td skips the start-up of d_cosim's outputs at t = 0
meas tran t_pd_fall when v(pd)=0.9 fall=1
meas tran t_fs_fall when v(fs)=0.9 fall=1 td=1u
meas tran t_r1 when v(ready1)=0.9 rise=1 td=1u
meas tran t_r2 when v(ready2)=0.9 rise=1 td=1u
meas tran fs_min_wake min v(fs) from=1u to=450u
meas tran rdy_max_wake max v(ready1) from=1u to=900u
meas tran rs_max1 max v(rs1) from=1u to=$&t_w2
meas tran rs_max2 max v(rs2) from=1u to=$&t_w2
meas tran bst_max1 max v(bst1) from=1u to=$&t_w2
meas tran bst_max2 max v(bst2) from=1u to=$&t_w2
let fs_after_us = (t_fs_fall - t_pd_fall) * us
let ready_after_us = (t_r1 - t_fs_fall) * us
let ready2_after_us = (t_r2 - t_fs_fall) * us
print fs_after_us ready_after_us ready2_after_us
* 'gt' and 'lt', not '>' and '<': those redirect output in the control language.
let ok1 = (fs_min_wake gt 1.7) and (rdy_max_wake lt 0.1) and (fs_after_us gt 457) and (fs_after_us lt 489)
let ok1 = ok1 and (abs(ready_after_us - n_rdy * tclk * us) lt 1) and (abs(ready2_after_us - ready_after_us) lt 0.1)
let ok1 = ok1 and (rs_max1 lt 0.1) and (rs_max2 lt 0.1) and (bst_max1 lt 0.1) and (bst_max2 lt 0.1)
print ok1

* ---- wake 2, FR = 1 ----
meas tran t_pd_fall2 when v(pd)=0.9 fall=2
meas tran t_fs_fall2 when v(fs)=0.9 fall=2 td=1u
meas tran t_b1 when v(bst1)=0.9 rise=1 td=1u
meas tran t_b1f when v(bst1)=0.9 fall=1 td=1u
meas tran t_b2 when v(bst2)=0.9 rise=1 td=1u
meas tran t_b2f when v(bst2)=0.9 fall=1 td=1u
meas tran t_w1 when v(ready1)=0.9 rise=2 td=1u
meas tran t_w2r when v(ready2)=0.9 rise=2 td=1u
let t_pd_rise2 = 38.3 * tclk
meas tran fs_min_wake2 min v(fs) from=$&t_pd_rise2 to=$&t_pd_fall2
let t_w2e = t_w2r + tclk
meas tran rs1_max_wake max v(rs1) from=1u to=$&t_w2e
let fs2_after_us = (t_fs_fall2 - t_pd_fall2) * us
let bst_after_us = (t_b1 - t_fs_fall2) * us
let bst_us = (t_b1f - t_b1) * us
let ready_fr_after_us = (t_w1 - t_b1f) * us
print fs2_after_us bst_after_us bst_us ready_fr_after_us
let ok2 = (fs_min_wake2 gt 1.7) and (fs2_after_us gt 457) and (fs2_after_us lt 489) and (abs(bst_after_us) lt 0.1)
let ok2 = ok2 and (abs(t_b2 - t_b1) lt 0.1u) and (abs(t_b2f - t_b1f) lt 0.1u) and (abs(t_w2r - t_w1) lt 0.1u)
let ok2 = ok2 and (abs(bst_us - n_bst * tclk * us) lt 1) and (abs(ready_fr_after_us - n_fade * tclk * us) lt 1)
let ok2 = ok2 and (rs1_max_wake lt 0.1)
print ok2

* ---- restore of channel 1 ----
meas tran t_ov when v(ovr1)=0.9 rise=1 td=1u
meas tran t_rs when v(rs1)=0.9 rise=1 td=1u
meas tran t_rsf when v(rs1)=0.9 fall=1 td=1u
meas tran t_b1r when v(bst1)=0.9 rise=2 td=1u
meas tran t_b1rf when v(bst1)=0.9 fall=2 td=1u
meas tran t_r1f when v(ready1)=0.9 fall=2 td=1u
meas tran t_r1r when v(ready1)=0.9 rise=3 td=1u
meas tran rs2_max max v(rs2) from=$&t_w2e to=$&tstop
meas tran bst2_max max v(bst2) from=$&t_w2e to=$&tstop
meas tran rdy2_min min v(ready2) from=$&t_w2e to=$&tstop
let rs_after_ovr_us = (t_rs - t_ov) * us
let rs_us = (t_rsf - t_rs) * us
let rs_bst_us = (t_b1rf - t_b1r) * us
let ready_rs_after_us = (t_r1r - t_b1rf) * us
let ready_drop_us = (t_r1f - t_rs) * us
print rs_after_ovr_us rs_us rs_bst_us ready_rs_after_us
let ok3 = (abs(rs_after_ovr_us - 2.7 * tclk * us) lt 1) and (abs(rs_us - n_rs * tclk * us) lt 1)
let ok3 = ok3 and (abs(t_b1r - t_rsf) lt 0.1u) and (abs(rs_bst_us - n_bst * tclk * us) lt 1)
let ok3 = ok3 and (abs(ready_rs_after_us - n_fade * tclk * us) lt 1) and (abs(ready_drop_us) lt 0.1)
let ch2_still = (rs2_max lt 0.1) and (bst2_max lt 0.1) and (rdy2_min gt 1.7)
print ch2_still
let ok3 = ok3 and ch2_still
print ok3
let seq_ok = ok1 and ok2 and ok3
print seq_ok
.endc
.end
