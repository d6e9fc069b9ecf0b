* wake_long: three seconds from the wake-up, for the steady state of the gigaohm nodes
* The whole two-channel macro from power-down: PD falls at 100 us, FS falls at 580 us (the 16th
* CLK32 edge, as gt_seq releases it; driven here by a 1 kOhm source, not by the sequencer, so that
* a three-second run need not follow 100,000 clock edges), the gate ramp then opens the five
* switches, and the run goes on to 3 s.
* Time step: at most 5 us until 1.5 ms, past the end of the gate ramp. A step that spans the
* release leaves the wrong charge on the gigaohm nodes (with the step capped at 20 us instead,
* this deck left both OUTs 101 mV below VREF after the ramp at tt, decaying only through R_PR Cf;
* with 5 us, 3.5 uV). The cap comes from breakpoints: Vbp, a pulse train in a loop of its own (Vbp
* and Rbp touch nothing else), has an edge every 5 us from 0 to 1.5 ms. After it the steps are
* coarse, up to 200 us. The deck prints the largest step up to 1.5 ms (step_cap_us) and the time
* at which the gate ramp ends (ramp_end_us: FSG within 20 mV of VDD), and writes an error, which
* voids the run, if the step went over 5 us or the ramp ended after 1.5 ms.
* Figures, in mV: OUTn - VREF and MID - RAW at the operating point (PD and FS low, as the
* small-signal benches find it: out_op_mv_chn, mid_op_mv), right after the ramp at 1.5 ms
* (out_ramp_mv_chn: within a millivolt when the release was followed), and at 3 s (out_end_mv_chn,
* mid_end_mv); out_op_mv, out_ramp_mv and out_end_mv are the channel farther from VREF.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp1 ep1 0 0.9
Vn1 en1 0 0.9
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vfs fss 0 pwl(0 {vdd} 580u {vdd} 580.02u 0)
Rfs fss fs 1k
* gt_seq's outputs with no restore
.include $ROOT/benches/runmode.spice
Xdut vdd 0 elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* breakpoints every 5 us to 1.5 ms: 75 periods of 20 us, each 5 us rise, high, fall, low
Vbp bp 0 pulse(0 1 0 5u 5u 5u 20u 75)
Rbp bp 0 1k
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
* ---- operating point with PD and FS low
alter vpd pwl = [ 0 0 1 0 ]
alter vfs pwl = [ 0 0 1 0 ]
op
let out_op_mv_ch1 = 1000*(v(out1)-v(vref))
let out_op_mv_ch2 = 1000*(v(out2)-v(vref))
let out_op_mv = out_op_mv_ch1
if abs(out_op_mv_ch2) > abs(out_op_mv)
  let out_op_mv = out_op_mv_ch2
end
let mid_op_mv = 1000*(v(xdut.mid)-v(xdut.raw))
print out_op_mv_ch1 out_op_mv_ch2 out_op_mv mid_op_mv
let vddv = v(vdd)
set vddval = "$&vddv"
* ---- the wake-up, 3 s
alter vpd pwl = [ 0 $vddval 100u $vddval 100.02u 0 ]
alter vfs pwl = [ 0 $vddval 580u $vddval 580.02u 0 ]
save v(out1) v(out2) v(vref) v(xdut.mid) v(xdut.raw) v(xdut.fsg) v(vdd)
tran 10u 3 0 200u
* the cap: largest step that ends at or before 1.5 ms
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let in_cap = time[1,n-1] le 1.5m
let step_cap_us = 1e6*vecmax(dt*in_cap)
let gap = v(vdd) - v(xdut.fsg)
meas tran ramp_end_s when gap=20m fall=1
let ramp_end_us = 1e6*ramp_end_s
print step_cap_us ramp_end_us
if step_cap_us > 5.001
  echo "Error: the time step reached $&step_cap_us us before 1.5 ms, over the 5 us cap"
end
if ramp_end_us > 1500
  echo "Error: the gate ramp ended at $&ramp_end_us us, after the capped window"
end
let d1 = 1000*(v(out1)-v(vref))
let d2 = 1000*(v(out2)-v(vref))
let dm = 1000*(v(xdut.mid)-v(xdut.raw))
meas tran out_ramp_mv_ch1 find d1 at=1.5m
meas tran out_ramp_mv_ch2 find d2 at=1.5m
meas tran out_end_mv_ch1 find d1 at=3
meas tran out_end_mv_ch2 find d2 at=3
meas tran mid_end_mv find dm at=3
let out_ramp_mv = out_ramp_mv_ch1
if abs(out_ramp_mv_ch2) > abs(out_ramp_mv)
  let out_ramp_mv = out_ramp_mv_ch2
end
let out_end_mv = out_end_mv_ch1
if abs(out_end_mv_ch2) > abs(out_end_mv)
  let out_end_mv = out_end_mv_ch2
end
print out_ramp_mv out_end_mv
.endc
.end
