* recovery_long: channel 1's own recovery from an overload, outside CI (make recovery-long)
* The two-channel macro woken from power-down as in the overload bench (PD high to 100 us, FS from a
* 1 kOhm source released at 580 us); channel 1's electrodes at 0.3 V through 10 kOhm each, channel
* 2's quiet at 0.9 V. A +20 mV differential step on channel 1 from 2 ms to 12 ms, then a -20 mV
* step from 1.000 s to 1.010 s, with 1 us edges; the run ends at 2 s. The step is capped at 5 us to
* 13 ms by breakpoints from a pulse train in a loop of its own (Vbp, Rbp: the release, then the
* first step), 5 us again around the second step, and 200 us elsewhere. benches/recovery_long.py
* (post) prints, for each step, the time from its end until |OUT1 - VREF| is within 10 mV and
* stays so (out1_recovery_pos_ms, out1_recovery_neg_ms).
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vss vss 0 0
Xref vdd ibias mcu_ibias
Vp1 ep1 0 pwl(0 0.3 2m 0.3 2.001m 0.31 12m 0.31 12.001m 0.3 1 0.3 1.000001 0.29 1.01 0.29 1.010001 0.3)
Vn1 en1 0 pwl(0 0.3 2m 0.3 2.001m 0.29 12m 0.29 12.001m 0.3 1 0.3 1.000001 0.31 1.01 0.31 1.010001 0.3)
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
Vpd pds vss pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vfs fss vss pwl(0 {vdd} 580u {vdd} 580.02u 0)
Rfs fss fs 1k
* gt_seq's outputs with no restore
.include $ROOT/benches/runmode.spice
Xdut vdd vss elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* breakpoints every 5 us to 13 ms (650 periods of 20 us) and from 0.999 s to 1.011 s (600 periods)
Vbp bp 0 pulse(0 1 0 5u 5u 5u 20u 650)
Rbp bp 0 1k
Vbq bq 0 pulse(0 1 0.999 5u 5u 5u 20u 600)
Rbq bq 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(vref)
tran 20u 2 0 200u
let d1 = v(out1) - v(vref)
wrdata recovery.dat d1
.endc
.end
