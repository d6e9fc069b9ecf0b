* restore: fast restore after held electrode steps, on the whole two-channel macro with gt_seq
* acting (FR = 1). PD is high from 0 to 100 us; the wake (and its boost) ends with READY near 6.4 ms.
* Channel 1's ELN stays at 0.9 V; its ELP steps with 1 us edges, each step held:
*   10 ms  +50 mV (0.9 -> 0.95 V)
*   20 ms  -50 mV (back to 0.9 V)
*   30 ms  +300 mV (0.9 -> 1.2 V), to the end at 40 ms
* Channel 2's electrodes stay quiet at 0.9 V: it amplifies throughout, and OUT2 - VREF reads in
* microvolts what channel 1's restores do to it. Step capped at 5 us throughout (every release of
* a switch, the boosts' fades). benches/restore.py (post) prints restore_ms (the longest, over the
* three steps, from a step to OUT1 staying within 10 mV of VREF until the next step) with each
* step's time and restore count, restore_ref_mv (the larger of VREF's and OUT2 - VREF's largest
* change from just before the first step to the end) and channel 2's restores and READY.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp1 ep1 0 pwl(0 0.9 10m 0.9 10.001m 0.95 20m 0.95 20.001m 0.9 30m 0.9 30.001m 1.2)
Vn1 en1 0 0.9
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Vfr frs 0 {vdd}
.include $ROOT/benches/seqtop.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(vref) v(ep1) v(en1) v(pd) v(rs1) v(rs2) v(bst1s) v(ready1) v(ready2) v(ovr1) v(xdut.rr1) v(xdut.xch1.inp) v(xdut.xch1.inn)
tran 1u 40m 0 5u
let out1 = v(out1)
let out2 = v(out2)
let vref = v(vref)
let vin1 = v(ep1) - v(en1)
let pd = v(pd)
let rs1 = v(rs1)
let rs2 = v(rs2)
let bst1 = v(bst1s)
let rdy1 = v(ready1)
let rdy2 = v(ready2)
let ovr1 = v(ovr1)
let rr1 = v(xdut.rr1)
let inp1 = v(xdut.xch1.inp)
let inn1 = v(xdut.xch1.inn)
wrdata restore.dat out1 out2 vref vin1 pd rs1 rs2 bst1 rdy1 rdy2 ovr1 rr1 inp1 inn1
.endc
.end
