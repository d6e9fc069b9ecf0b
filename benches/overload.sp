* overload: one railed channel against the shared reference
* The two-channel macro woken from power-down: PD high from 0 to 100 us, FS released at 580 us
* (the 16th CLK32 rising edge after PD falls, where gt_seq releases it; driven here by a 1 kOhm
* source with 20 ns edges, not by the sequencer, so that a 45 ms run need not follow 1,500 clock
* edges). Channel 1's electrodes sit at 0.3 V, each through 10 kOhm; then, with 1 us edges:
*   2 ms  +20 mV differential (+-10 mV a side), held 10 ms, back to zero at 12 ms;
*   17 ms -20 mV differential, held 10 ms, back to zero at 27 ms;
*   32 ms lead-on: ELP1 steps from 0.3 to 1.5 V and stays.
* Channel 2's electrodes stay quiet at 0.9 V through their 10 kOhm: its loop is closed and active
* throughout, and OUT2 - VREF reads what channel 1 does to it in microvolts, where a sine at OUT2
* would have to be fitted out first.
* benches/overload.py (post) prints vref_shift_mv (the largest |VREF - VREF just before the step|
* over either hold), OUT1's level and time at the rail in each hold, out2_shift_mv, and for the
* lead-on step vref_leadon_mv and ch2_recovery_ms.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vss vss 0 0
Xref vdd ibias mcu_ibias
* channel 1: the steps above
Vp1 ep1 0 pwl(0 0.3 2m 0.3 2.001m 0.31 12m 0.31 12.001m 0.3 17m 0.3 17.001m 0.29 27m 0.29
+ 27.001m 0.3 32m 0.3 32.001m 1.5)
Vn1 en1 0 pwl(0 0.3 2m 0.3 2.001m 0.29 12m 0.29 12.001m 0.3 17m 0.3 17.001m 0.31 27m 0.31
+ 27.001m 0.3)
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
* channel 2: quiet
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
* PD and FS from the MCU: 20 ns edges through 1 kOhm
Vpd pds vss pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vfs fss vss pwl(0 {vdd} 580u {vdd} 580.02u 0)
Rfs fss fs 1k
* gt_seq's outputs with no restore
.include $ROOT/benches/runmode.spice
Xdut vdd vss elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(vref) v(ep1) v(en1) v(xdut.fsg) v(fs) v(pd)
* step capped at 5 us throughout: a coarser step through the release (the gate ramp ends near
* 0.9 ms) leaves a false charge on the gigaohm inputs, and the whole run stays short
tran 5u 45m 0 5u
let out1 = v(out1)
let out2 = v(out2)
let vref = v(vref)
let vin1 = v(ep1) - v(en1)
let elp1 = v(ep1)
let fsg = v(xdut.fsg)
let fs = v(fs)
let pd = v(pd)
wrdata overload.dat out1 out2 vref vin1 elp1 fsg fs pd
.endc
.end
