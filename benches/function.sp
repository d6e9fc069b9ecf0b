* function: the whole two-channel Gull-Tail macro on transistors with the wake-up sequencer gt_seq
* acting (Icarus through d_cosim). PD is high from 0 to 100 us, so the INP and INN nodes start at
* their power-down values (OUT1, OUT2 and VREF pulled to VSS, the switches closed), not at VREF;
* CLK32 runs from t = 0. After PD falls, gt_seq holds FS for 16 CLK32 rising edges (457 to
* 488 us), then releases it. From 4.1 ms (4 ms after enable) to the end at 6.1 ms a 1 kHz burst
* drives both channels: 2 mVpp on channel 1, 1 mVpp in antiphase on channel 2, so that outputs
* swapped between the channels fail the gain by 6 dB. benches/function.py (post) prints
* settle_err_mv, the largest |OUTn - VREF| of both channels from 1 ms to 4 ms after enable (1.1 to
* 4.1 ms), gain_db (the channel farther from 40 dB) with each channel's, and |INPn - VREF| and
* |INNn - OUTn| 1 us before the switches open.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
.param tclk={1/32768}
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* electrodes at 0.9 V common mode through 10 kOhm; the burst from 4.1 ms: +-0.5 mV a side on
* channel 1, +-0.25 mV in antiphase on channel 2
Vp1 ep1 0 sin(0.9 0.5m 1k 4.1m)
Vn1 en1 0 sin(0.9 -0.5m 1k 4.1m)
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 sin(0.9 0.25m 1k 4.1m 0 180)
Vn2 en2 0 sin(0.9 -0.25m 1k 4.1m 0 180)
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
* PD and CLK32 from the MCU: 20 ns edges through 1 kOhm
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vclk clks 0 pulse(0 {vdd} 0 20n 20n {tclk/2-20n} {tclk})
Rclk clks clk 1k
* gt_seq: input vector [pd clk], output vector [ready fs]; bridges with 20 ns edges
.model seq_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10n fall_delay=10n)
Aadc [pd clk] [d_pd d_clk] seq_adc
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gt_seq_cosim.vvp"]
Aseq [d_pd d_clk] [d_ready d_fs] seq_vlog
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n)
Adac [d_ready d_fs] [readys fss] seq_dac
* the sequencer's output drive: 1 kOhm, as a standard cell's output resistance
Rfs fss fs 1k
Rrdy readys ready 1k
Crdy ready 0 5f
Xdut vdd 0 elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs gulltail
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(vref) v(fs) v(pd) v(ep1) v(en1) v(ep2) v(en2) v(xdut.xch1.inn) v(xdut.xch1.inp) v(xdut.xch2.inn) v(xdut.xch2.inp) v(xdut.fsg) v(ready) v(clk)
tran 1u 6.1m 0 5u
let vout1 = v(out1)
let vout2 = v(out2)
let vref = v(vref)
let fs = v(fs)
let pd = v(pd)
let vin1 = v(ep1) - v(en1)
let vin2 = v(ep2) - v(en2)
let inn1 = v(xdut.xch1.inn)
let inp1 = v(xdut.xch1.inp)
let inn2 = v(xdut.xch2.inn)
let inp2 = v(xdut.xch2.inp)
let fsg = v(xdut.fsg)
let rdy = v(ready)
let clk32 = v(clk)
wrdata function.dat vout1 vout2 vref fs pd vin1 vin2 inn1 inp1 inn2 inp2 fsg rdy clk32
.endc
.end
