* restore_false: no restore without a cause. The whole two-channel macro with gt_seq acting
* (FR = 1), 6 mVpp differential on both channels from before the wake (+-1.5 mV a side about
* 0.9 V): channel 1 at 100 Hz and channel 2 at 2 kHz to 20 ms, then channel 1 at 2 kHz and
* channel 2 at 100 Hz to the end at 40 ms (the change at 20 ms falls on a zero crossing of both
* sines). PD is high from 0 to 100 us; the wake (with the signals present) ends with READY near
* 6.4 ms. Step capped at 5 us throughout. benches/restore_false.py (post) prints restores, the
* RS1 and RS2 pulses after each channel's READY, each channel's, and each channel's largest
* |OUT - VREF| from READY to the end.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* the electrodes' signals: the MCU's bench sources, each behind the electrode's 10 kOhm
Bp1 ep1 0 v = 0.9 + 1.5m*sin(2*pi*(time < 20m ? 100 : 2k)*time)
Bn1 en1 0 v = 0.9 - 1.5m*sin(2*pi*(time < 20m ? 100 : 2k)*time)
Bp2 ep2 0 v = 0.9 + 1.5m*sin(2*pi*(time < 20m ? 2k : 100)*time)
Bn2 en2 0 v = 0.9 - 1.5m*sin(2*pi*(time < 20m ? 2k : 100)*time)
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Vfr frs 0 {vdd}
.include $ROOT/benches/seqtop.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(vref) v(pd) v(rs1) v(rs2) v(ready1) v(ready2)
tran 1u 40m 0 5u
let out1 = v(out1)
let out2 = v(out2)
let vref = v(vref)
let pd = v(pd)
let rs1 = v(rs1)
let rs2 = v(rs2)
let rdy1 = v(ready1)
let rdy2 = v(ready2)
wrdata restore_false.dat out1 out2 vref pd rs1 rs2 rdy1 rdy2
.endc
.end
