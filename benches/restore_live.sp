* restore_live: fast restore with a signal present, on the whole two-channel macro with gt_seq
* acting (FR = 1). PD is high from 0 to 100 us; the wake ends with READY near 6.4 ms. From 10 ms a
* 5 mVpp 100 Hz differential sine drives channel 1 (+-1.25 mV a side about 0.9 V, starting at a
* zero crossing), and at 30 ms its ELP steps by +50 mV (1 us edge) and holds to the end at 60 ms.
* Channel 2's electrodes stay quiet. Step capped at 5 us throughout. benches/restore_live.py
* (post) prints restore_live_ms, from the step until OUT1 - VREF stays within 10 mV of 100 times
* the channel's input (ELP1 - ELN1 less the held step), with the largest such error over the 5 ms
* before the step (pre_err_mv) and the number of restores the step drew.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* ELP1: the sine in series with the held step (a source each, so each keeps its own edge)
Vs1 es1 0 pwl(0 0.9 30m 0.9 30.001m 0.95)
Vp1 ep1 es1 sin(0 1.25m 100 10m)
Vn1 en1 0 sin(0.9 -1.25m 100 10m)
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Vfr frs 0 {vdd}
.include $ROOT/benches/seqtop.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(vref) v(ep1) v(en1) v(es1) v(pd) v(rs1) v(ready1)
tran 1u 60m 0 5u
let out1 = v(out1)
let vref = v(vref)
let vin1 = v(ep1) - v(en1)
let vstep = v(es1)
let pd = v(pd)
let rs1 = v(rs1)
let rdy1 = v(ready1)
wrdata restore_live.dat out1 vref vin1 vstep pd rs1 rdy1
.endc
.end
