* ota_a0: open-loop DC gain of gt_ota alone
* Biased as in the macro: 0.5 uA sunk from ib by a cascoded NMOS mirror (as gt_bias's outputs),
* inputs at 0.389 VDD, Cc 5 pF from oa to cn (cnb joined to cn), 2 pF MiM on oa, pd low.
* DC loop: oa to inn through 1 GH, inn held at AC ground by 1 F, so the op is the follower's
* and the AC run from inp reads the open-loop gain (the loop's corner ~5 uHz).
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vin inp 0 dc {0.389*vdd} ac 1
* ib sink: reference 0.5 uA into a self-cascode diode (2/8 under 8/1), mirrored 1:1
Iref vdd g 0.5u
XN0 s0 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0 g g s0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 s1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 ib g s1 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the OTA, Cc and load
Xdut vdd 0 inp inn oa o1 cn cn ib pd gt_ota
XCC oa cn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=25 mult=25
XCL oa 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* DC feedback, open at AC
Lfb oa inn 1G
Cac inn 0 1
.control
set num_threads=1
op
let vin = v(inp)
let voa = v(oa)
let vtail = v(vdd) - v(xdut.cs)
let vo1 = v(o1)
let vd1 = v(xdut.d1)
let vib = v(ib)
print vin voa vtail vo1 vd1 vib
* op checks: the follower holds oa at the input; o1 sits at d1 (cascodes alike); the tail keeps
* 0.25 V or more (its cascode in saturation)
let err_mv = 1000*abs(voa - vin)
let o1d1_mv = 1000*abs(vo1 - vd1)
print err_mv o1d1_mv
if err_mv > 5
  echo "op_error: oa is over 5 mV from the input"
  quit 1
end
if o1d1_mv > 100
  echo "op_error: o1 and d1 differ by over 100 mV"
  quit 1
end
if vtail < 0.25
  echo "op_error: under 0.25 V across the tail"
  quit 1
end
ac dec 10 1m 100
let gdb = db(v(oa)/v(inp))
meas ac a0_db find gdb at=10m
.endc
.end
