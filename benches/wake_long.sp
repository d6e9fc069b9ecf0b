* wake_long: three seconds from the wake-up, for the steady state of the gigaohm nodes
* The whole macro from power-down: PD falls at 100 us, FS falls at 580 us (the 16th CLK32 edge, as
* gt_seq releases it; driven here by a 1 kOhm source, not by the sequencer, so that a three-second
* run need not follow 100,000 clock edges), then 3 s with a coarse step (up to 200 us: the first
* milliseconds are the function bench's, not this one's). Prints OUT - VREF and MID - RAW at the
* end (out_end_mv, mid_end_mv) and the operating point's figures of the same circuit (out_op_mv,
* mid_op_mv) for comparison.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp ep 0 0.9
Vn en 0 0.9
Rp ep elp 10k
Rn en eln 10k
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vfs fss 0 pwl(0 {vdd} 580u {vdd} 580.02u 0)
Rfs fss fs 1k
Xdut vdd 0 elp eln out vref ibias pd fs gulltail
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
* the operating point with PD and FS low, as the small-signal benches find it
alter vpd pwl = [ 0 0 1 0 ]
alter vfs pwl = [ 0 0 1 0 ]
op
let out_op_mv = 1000*(v(out)-v(vref))
let mid_op_mv = 1000*(v(xdut.mid)-v(xdut.raw))
set out_op = "$&out_op_mv"
set mid_op = "$&mid_op_mv"
let vddv = v(vdd)
set vddval = "$&vddv"
alter vpd pwl = [ 0 $vddval 100u $vddval 100.02u 0 ]
alter vfs pwl = [ 0 $vddval 580u $vddval 580.02u 0 ]
save v(out) v(vref) v(xdut.mid) v(xdut.raw)
tran 10u 3 0 200u
let d = 1000*(v(out)-v(vref))
let dm = 1000*(v(xdut.mid)-v(xdut.raw))
meas tran out_end_mv find d at=3
meas tran mid_end_mv find dm at=3
echo "out_op_mv = $out_op"
echo "mid_op_mv = $mid_op"
print out_end_mv mid_end_mv
.endc
.end
