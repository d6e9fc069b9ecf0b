* thd: distortion of the two-channel Gull-Tail macro on transistors for a 5 mVpp, 100 Hz
* differential input on each channel (+-1.25 mV on each electrode, opposite phase, through 10 kOhm
* each; channel 2 in antiphase to channel 1), 2 pF MiM on each OUT, run mode from the operating
* point. 60 ms: the post script (benches/thd.py) fits whole periods from 20 ms on (harmonics 1 to 9
* by least squares) and prints each channel's thd_db and 100 Hz gain, and the worse THD.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000 trtol=1
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp1 ep1 0 sin(0.9 1.25m 100)
Vn1 en1 0 sin(0.9 -1.25m 100)
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 sin(0.9 1.25m 100 0 0 180)
Vn2 en2 0 sin(0.9 -1.25m 100 0 0 180)
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
* gt_seq's outputs in run mode: no restore, no boost
.include $ROOT/benches/runmode.spice
Xdut vdd 0 elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(vref) v(ep1) v(en1) v(ep2) v(en2)
tran 10u 60m 0 5u
let vout1 = v(out1)
let vin1 = v(ep1) - v(en1)
let vout2 = v(out2)
let vin2 = v(ep2) - v(en2)
wrdata thd.dat vout1 vin1 vout2 vin2
.endc
.end
