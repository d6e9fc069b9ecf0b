* ovr: one channel's window comparator and restore follower (gt_ovr) among the blocks around it
* The blocks as in the macro: gt_bias from IBIAS (mcu_ibias), gt_prb, gt_ramp, gt_div, the MID
* filter and gt_buf make VREF, raw, th, tl, the gt_ovr bias (ib_ovr1) and the switch gate gc1; the
* follower drives INP's network (Cin 100 units from the electrode's 10 kOhm, Cg, gt_pr to VREF)
* through gt_fs as in gt_chan; OUT is a source behind 1 kOhm with the ADC's 2 pF. gt_ovr has a
* supply of its own (Vmo) for its current. Sources of PD, FS, RS1: 20 ns edges through
* 1 kOhm. One transient (all times from t = 0):
*   0 to 0.1 ms      PD = 1 (power-down current)
*   0.1 ms           PD falls; FS = 1 to 0.59 ms: the wake (INP from 0 V, VREF rising; follower on)
*   1.0 ms           the block awake, OUT at VREF (its current)
*   1.11 to 3.11 ms  OUT from 0.56 to 0.66 vdd and back (hi edge up and down, 0.18 mV/us at 1.8 V)
*   3.13 to 5.13 ms  OUT from 0.22 to 0.12 vdd and back (lo edge)
*   5.30, 5.40 ms    OUT steps 50 mV past each edge for 50 us (response)
*   5.50, 5.60 ms    OUT at vdd - 0.45 V (the limiter) and at 0 V for 50 us each
*   5.70 to 7.70 ms  OUT = 7/18 vdd + 0.3 V sin(1 kHz): 6 mVpp at the input, never a trip
*   7.80, 8.70, 9.60 ms  the electrode steps +0.3, -0.3, +1.2 V with the switch open; 50 us later
*                    a restore: RS1 = 1 for 244 us
* Step capped at 2 us throughout (every release of the switch included). Then two loop gains of
* the follower by Middlebrook's voltage and current injection between rr and rrf (its inverting
* input), with the switch closed onto INP and open. benches/ovr.py (post) prints the figures.
.include $ROOT/benches/harness.spice
* gear: trapezoidal integration rings point to point on rr (14 kOhm to 20 pF against ~50 fF)
.option gmin=1e-18 method=gear
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* ---- logic from the MCU and the sequencer
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vfs fss 0 pwl(0 {vdd} 590u {vdd} 590.02u 0)
Rfs fss fs 1k
Vrs rss 0 pwl(0 0 7.85m 0 7.85002m {vdd} 8.094m {vdd} 8.09402m 0 8.75m 0 8.75002m {vdd} 8.994m {vdd}
+ 8.99402m 0 9.65m 0 9.65002m {vdd} 9.894m {vdd} 9.89402m 0)
Rrs rss rs1 1k
* ---- the blocks around gt_ovr, as in the macro (unused bias outputs return to vdd)
XBIAS vdd 0 ibias pd ibo1 ibo2 ib_buf ib_fs ib_pr ib_ovr1 ibv2 gt_bias
Vibo1 vdd ibo1 0
Vibo2 vdd ibo2 0
Vibv2 vdd ibv2 0
XPRB vdd 0 ib_pr vref out out ga gb1 gb2 kc gt_prb
XRAMP vdd 0 fs rs1 0 ib_fs g gc1 gc2 gt_ramp
XDIV vdd 0 pd raw th tl gt_div
XPRM mid raw ga ga raw raw 0 gt_pr
XFSM mid raw raw g kc 0 gt_fs
XCMID mid 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd 0 mid vref vref ib_buf pd gt_buf
Cw_vref vref 0 30f
* ---- the block: its own supply, its vref pin through Vvr (the charge it draws); the loop break between rr and rrf (v(rrf) - v(rr) = vbr)
Vmo vdd vddo 0
Vvr vref vrefo 0
XOVR vddo 0 out vrefo raw th tl ib_ovr1 pd rr rrf ovr gt_ovr
Vbr rrf rr 0 ac 0
Ibr 0 rrf 0 ac 0
* ovr into a flop input (~2 fF) and ~20 fF of wire
Cov ovr 0 22f
* ---- INP's network, as in gt_chan: electrode through 10 kOhm, Cin 100 units, Cg, wire, gt_pr to
* VREF, gt_fs from rr (clamp to rr) on channel 1's ramp
Vep eps 0 pwl(0 0.3 7.8m 0.3 7.801m 0.6 8.7m 0.6 8.701m 0.3 9.6m 0.3 9.601m 1.5)
Rep eps elp 10k
XCINP elp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=100 mult=100
XCG 0 inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Cw_inp inp 0 10f
XPRP inp vref ga ga vref vref 0 gt_pr
XFSP inp rr rr gc1 kc 0 gt_fs
* ---- OUT: fractions of vdd through 1 kOhm, the ADC's 2 pF
Vo o1 0 pwl(0 {0.388889*vdd} 1.1m {0.388889*vdd} 1.11m {0.56*vdd} 2.11m {0.66*vdd} 3.11m {0.56*vdd}
+ 3.12m {0.388889*vdd} 3.13m {0.22*vdd} 4.13m {0.12*vdd} 5.13m {0.22*vdd} 5.14m {0.388889*vdd}
+ 5.3m {0.388889*vdd} 5.301m {0.611111*vdd+0.05} 5.35m {0.611111*vdd+0.05} 5.351m {0.388889*vdd}
+ 5.4m {0.388889*vdd} 5.401m {0.166667*vdd-0.05} 5.45m {0.166667*vdd-0.05} 5.451m {0.388889*vdd}
+ 5.5m {0.388889*vdd} 5.501m {vdd-0.45} 5.55m {vdd-0.45} 5.551m {0.388889*vdd}
+ 5.6m {0.388889*vdd} 5.601m 0 5.65m 0 5.651m {0.388889*vdd})
Bo os o1 v = (time > 5.7m && time < 7.7m) ? 0.3*sin(2*3.14159265*1k*(time-5.7m)) : 0
Ro os out 1k
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(vref) v(raw) v(ovr) v(inp) v(rr) v(gc1) v(pd) v(rs1) i(vmo) i(vvr)
tran 1u 10.5m 0 2u
let vout = v(out)
let vref = v(vref)
let vraw = v(raw)
let vovr = v(ovr)
let vinp = v(inp)
let vrr = v(rr)
let vgc1 = v(gc1)
let vpd = v(pd)
let vrs1 = v(rs1)
let iovr = i(vmo)
let ivr = i(vvr)
wrdata ovr_tran.dat vout vref vraw vovr vinp vrr vgc1 vpd vrs1 iovr ivr
let vddv = v(vdd)[0]
set vddval = "$&vddv"
* ---- loop gains: PD = 0, RS1 = 0
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vrs[pwl] = [ 0 0 1 0 ]
alter @vep[pwl] = [ 0 0.3 1 0.3 ]
alter @vo[pwl] = [ 0 0.7 1 0.7 ]
save v(rr) v(rrf) i(vbr) v(vref) v(inp) v(gc1)
* switch closed onto INP (FS = 1)
alter @vfs[pwl] = [ 0 $vddval 1 $vddval ]
op
let rr_op_closed_mv = 1000*(v(rr) - v(vref))
print rr_op_closed_mv v(gc1) v(inp) v(vref)
alter vbr ac = 1
ac dec 40 1 100meg
let tv = -v(rr)/v(rrf)
alter vbr ac = 0
alter ibr ac = 1
ac dec 40 1 100meg
let ti = i(vbr)/(1 - i(vbr))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata ovr_loop_closed.dat t_re t_im
alter ibr ac = 0
* switch open (FS = 0: the ramp at the top)
alter @vfs[pwl] = [ 0 0 1 0 ]
op
let rr_op_open_mv = 1000*(v(rr) - v(vref))
print rr_op_open_mv v(gc1)
alter vbr ac = 1
ac dec 40 1 100meg
let tv = -v(rr)/v(rrf)
alter vbr ac = 0
alter ibr ac = 1
ac dec 40 1 100meg
let ti = i(vbr)/(1 - i(vbr))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata ovr_loop_open.dat t_re t_im
.endc
.end
