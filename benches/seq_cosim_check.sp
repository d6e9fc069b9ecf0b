* Gull-Tail wake-up sequencer: gt_seq (Icarus, d_cosim) between analog CLK32 and PD

* 1.8 V logic; CLK32 at 32.768 kHz, first rising edge at t = 0; PD falls at 100 us.
* Expected: FS falls on the 16th CLK32 rising edge after PD falls, the edge at
* 19 periods = 579.8 us, so 479.8 us after PD (any release gives 457..488 us);
* READY rises on the 32nd, at 35 periods = 1068.1 us, 968.1 us after PD (945..977 us).
.param vdd=1.8
.param tclk={1/32768}

* Analog drives through 1 kOhm source resistors, as the pins see them.
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n {tclk/2-20n} {tclk})
vpd  pd_src  0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
rclk clk_src clk 1k
rpd  pd_src  pd  1k

* Analog to digital at mid-supply, 10 ns bridge delay (not the 1 ns default).
.model seq_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10n fall_delay=10n)
aadc [pd clk] [d_pd d_clk] seq_adc

* The sequencer: inputs [pd clk] = din[1:0], outputs [ready fs] = dout[1:0]
* (d_cosim maps a vector port MSB first). The path is relative to the
* repository root, the working directory during the transient (see .control).
.model seq_vlog d_cosim(simulation="ivlng" sim_args=["build/rtl/gt_seq_cosim.vvp"] delay=1n)
aseq [d_pd d_clk] [d_ready d_fs] seq_vlog

* Digital to analog, rail to rail with 20 ns edges.
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n)
adac [d_ready d_fs] [ready fs] seq_dac
rlr ready 0 1meg
rlf fs    0 1meg

.control
set num_threads=1
* ngspice lowercases the quoted strings of a .model line, so an absolute path
* in sim_args breaks on a root with capitals. Control lines keep their case:
* the repository root is made the working directory while d_cosim loads and
* runs the .vvp, then the previous one is restored.
set here = "`pwd`"
cd "$ROOT"
tran 0.1u 1100u
cd "$here"
* Times at mid-supply; td skips the start-up of d_cosim's outputs at t = 0.
meas tran t_pd_fall when v(pd)=0.9 fall=1
meas tran t_fs_fall when v(fs)=0.9 fall=1 td=1u
meas tran t_ready_rise when v(ready)=0.9 rise=1 td=1u
* Safe state while PD is high and while the count runs; released state at the end.
meas tran fs_min_wake min v(fs) from=1u to=450u
meas tran ready_max_wake max v(ready) from=1u to=450u
meas tran ready_max_ramp max v(ready) from=1u to=900u
meas tran fs_end find v(fs) at=1090u
meas tran ready_end find v(ready) at=1090u
let fs_fall_us = t_fs_fall*1e6
let ready_after_us = (t_ready_rise-t_pd_fall)*1e6
let fs_after_us = (t_fs_fall-t_pd_fall)*1e6
print fs_fall_us
print fs_after_us
print ready_after_us
* 'gt' and 'lt', not '>' and '<': those redirect output in the control language.
let seq_ok = (fs_min_wake gt 1.7) and (ready_max_wake lt 0.1) and (fs_end lt 0.1) and (ready_end gt 1.7) and (ready_max_ramp lt 0.1) and (fs_after_us gt 457) and (fs_after_us lt 489) and (ready_after_us gt 945) and (ready_after_us lt 978)
print seq_ok
.endc
.end
