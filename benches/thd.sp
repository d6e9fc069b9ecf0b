* thd: distortion of the Gull-Tail macro on transistors for a 5 mVpp, 100 Hz differential input
* (+-1.25 mV on each electrode, opposite phase, through 10 kOhm each), 2 pF MiM on OUT, run mode
* from the operating point. 60 ms: the post script (benches/thd.py) fits whole periods from 20 ms
* on (harmonics 1 to 9 by least squares) and prints thd_db and the gain at 100 Hz.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000 trtol=1
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp ep 0 sin(0.9 1.25m 100)
Vn en 0 sin(0.9 -1.25m 100)
Rp ep elp 10k
Rn en eln 10k
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
Xdut vdd 0 elp eln out vref ibias pd fs gulltail
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(ep) v(en)
tran 10u 60m 0 5u
let vout = v(out)
let vin = v(ep) - v(en)
wrdata thd.dat vout vin
.endc
.end
