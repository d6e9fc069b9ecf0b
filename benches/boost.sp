* boost: one channel's boost (gt_bst) and its fade
* One channel as the macro builds it (gt_chan, gt_bias, gt_prb, gt_ramp, gt_div, the MID filter,
* gt_buf; electrodes through 10 kOhm, 2 pF MiM on OUT), woken from power-down: PD high to 100 us,
* FS (through 1 kOhm, 20 ns edges) released at 580 us; the step is capped at 5 us to 1.5 ms, past
* the gate ramp. RR, INP's restore node, comes from a second gt_buf on MID (the restore follower's
* stand-in), fed from the spare ib_ota2. BST (through 1 kOhm) is raised six times:
*   B1  1.0 to  3.0 ms  quiet: the wake's own boost
*   B2 40.0 to 46.0 ms  ELP steps +0.5 mV, ELN -0.5 mV at 40.5 ms (held): tau_boost
*   B3 80.0 to 82.0 ms  quiet: injection (OUT at the end of the boost against OUT after the fade)
*   B4..B7 from 130 ms, every 47.5 ms, 2 ms each, with 6 mVpp at 100 Hz on the electrodes from
*       125 ms: BST falls at four phases 90 degrees apart; the offset each fade leaves (frozen)
* Gear integration: the trapezoidal rule rang on the block's logic nodes after each end of the
* fade (nodes above VDD, nA of false supply current). After the transient, with PD and BST low
* (idle, the element's gates at VDD), operating points: the boost element (gt_prx) against the
* main one (gt_pr) as OUT swings -0.3 to +0.3 V (g_off_ratio), and the conductance of a probe
* gt_prx against its gate shift from VREF and OUT, -0.5 to +0.9 V (the table from which
* benches/boost.py reads the fade's time constant off gxa - VREF).
* Figures (deck): g_off_ratio (largest over the swing), i_off_max_fa, i_main_min_fa, i_pd_na;
* (boost.py) tau_boost_ms, fade_ms (T_f), fade_end_ms (BST falling to the ties), frozen_mv (worst
* of the four phases), inj_mv, inj_pre_mv, i_bst_na (time-weighted mean while boosting or fading),
* i_vref_pa (the block's current from its reference pin, rr, largest window mean), q_vref_fc
* (largest charge that pin takes at an edge), vref_kick_mv (VREF's largest move at an edge, every
* path)
.include $ROOT/design/gt_chan.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18 itl1=2000 method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
Xref vdd ibias mcu_ibias
* electrodes at 0.9 V common mode through 10 kOhm: the B2 step, then the 100 Hz signal
Vp ep ep1 pwl(0 0.9 40.5m 0.9 40.501m 0.9005)
Vps ep1 0 sin(0 1.5m 100 125m)
Vn en en1 pwl(0 0.9 40.5m 0.9 40.501m 0.8995)
Vns en1 0 sin(0 -1.5m 100 125m)
Rp ep elp 10k
Rn en eln 10k
* PD, FS and BST from the MCU and gt_seq: 20 ns edges through 1 kOhm
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Rpd pds pd 1k
Vfs fss 0 pwl(0 {vdd} 580u {vdd} 580.02u 0)
Rfs fss fs 1k
Vbst bsts 0 pwl(0 0 1m 0 1.00002m {vdd} 3m {vdd} 3.00002m 0
+ 40m 0 40.00002m {vdd} 46m {vdd} 46.00002m 0
+ 80m 0 80.00002m {vdd} 82m {vdd} 82.00002m 0
+ 130m 0 130.00002m {vdd} 132m {vdd} 132.00002m 0
+ 177.5m 0 177.50002m {vdd} 179.5m {vdd} 179.50002m 0
+ 225m 0 225.00002m {vdd} 227m {vdd} 227.00002m 0
+ 272.5m 0 272.50002m {vdd} 274.5m {vdd} 274.50002m 0)
Rbst bsts bst 1k
* ---- the macro's shared blocks for one channel (design/gulltail.spice); channel 2's replica on OUT
XBIAS vdd vss ibias pd ib_ota1 ib_ota2 ib_buf ib_fs ib_pr ib_ovr1 ib_ovr2 ib_bst1 ib_bst2 gt_bias
XPRB vdd vss ib_pr vref out out ga gb gb2 kc gt_prb
XRAMP vdd vss fs rs1 rs1 ib_fs fsg fsg1 fsg2 gt_ramp
Vrs rs1 0 0
XDIV vdd vss pd raw th tl gt_div
XPRM mid raw ga ga raw raw vss gt_pr
XFSM mid raw raw fsg kc vss gt_fs
XCMID mid vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd vss mid vref vref ib_buf pd gt_buf
Cw_vref vref vss 30f
* restore node: a gt_buf on MID
XRRB vdd vss mid rr rr ib_ota2 pd gt_buf
* the other sinks of gt_bias, unused here, drawn from VDD
Rov1 vdd ib_ovr1 1k
Rov2 vdd ib_ovr2 1k
Rbs2 vdd ib_bst2 1k
* ---- the channel and its boost; the boost's supply and its reference (rr) through 0 V meters
XCH vdd vss elp eln out out cn cn vref rr ib_ota1 fsg1 kc ga gb gxa gxb pd gt_chan
Vmb vdd vddb 0
Vmr rr rrb 0
XBST vddb vss ib_bst1 rrb out bst pd gxa gxb gt_bst
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* ---- probes (operating points only; their terminals on bench sources, gates on copies): a boost
* element and a main element from pa (VREF's copy) to pb and pb2 (OUT's copies, swung by vsw); the
* current is read where each meets its copy of OUT, so that the junction each has on the INN side
* (a conductance to VREF, not across the element) stays out of the reading, and the wells of the
* OUT halves sit on copies of their own (their junctions to the substrate stay out too). For g_off_ratio their
* gates are the circuit's, moved with pb as OUT moves them (gxb and gb keep their distance from
* OUT); for the table the boost probe's gates are VREF + vsh and pb + vsh
Vsw sw 0 0
Vsh sh 0 0
Vtab tab 0 0
Epa pa 0 vol='v(vref)'
Epb pb 0 vol='v(out)+v(sw)'
Epb2 pb2 0 vol='v(out)+v(sw)'
Egxa pgxa 0 vol='v(tab) > 0.5 ? v(vref)+v(sh) : v(gxa)'
Egxb pgxb 0 vol='v(tab) > 0.5 ? v(pb)+v(sh) : v(gxb)-v(out)+v(pb)'
Egb pgb 0 vol='v(gb)-v(out)+v(pb2)'
Epwb pwb 0 vol='v(pb)'
Epwb2 pwb2 0 vol='v(pb2)'
XPX pa pb pgxa pgxb pa pwb vss gt_prx
XPN pa pb2 ga pgb pa pwb2 vss gt_pr
* breakpoints every 5 us to 1.5 ms (a pulse train in a loop of its own)
Vbp bp 0 pulse(0 1 0 5u 5u 5u 20u 75)
Rbp bp 0 1k
.nodeset v(vref)={0.389*vdd} v(mid)={0.389*vdd} v(out)={0.389*vdd} v(rr)={0.389*vdd}
.nodeset v(xch.inn)={0.389*vdd} v(xch.inp)={0.389*vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(ep) v(en) v(bst) v(pd) v(gxa) v(gxb) v(ga) v(gb) v(fsg1) v(xbst.act) v(xbst.x) i(vmb) i(vmr)
tran 5u 322m 0 20u
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let in_cap = time[1,n-1] le 1.5m
let step_cap_us = 1e6*vecmax(dt*in_cap)
print step_cap_us
if step_cap_us > 5.001
  echo "Error: the time step reached $&step_cap_us us before 1.5 ms, over the 5 us cap"
end
let vout = v(out)
let vref = v(vref)
let vin = v(ep) - v(en)
let bst = v(bst)
let pd = v(pd)
let gxa = v(gxa)
let gxb = v(gxb)
let ga = v(ga)
let gb = v(gb)
let act = v(xbst.act)
let xr = v(xbst.x)
let ibst = i(vmb)
let ivref = i(vmr)
wrdata boost.dat vout vref vin bst pd gxa gxb ga gb act xr ibst ivref
* power-down current of the block (PD high, 20 to 90 us)
meas tran i_pd avg ibst from=20u to=90u
let i_pd_na = 1e9*i_pd
print i_pd_na
* ---- idle operating point: PD, FS, BST low
alter vpd pwl = [ 0 0 1 0 ]
alter vfs pwl = [ 0 0 1 0 ]
alter vbst pwl = [ 0 0 1 0 ]
save i(epb) i(epb2) v(sw)
dc vsw -0.3 0.3 0.05
* at vsw = 0 both currents vanish: the ratio is read where OUT is 50 mV or more from VREF
let gof = (abs(v(sw)) gt 0.02)*abs(i(epb))/abs(i(epb2))
print gof
let g_off_ratio = vecmax(gof)
print g_off_ratio
let i_off_max_fa = 1e15*vecmax(abs(i(epb)))
let i_main_min_fa = 1e15*vecmin(abs(i(epb2))*(abs(v(sw)) gt 0.02) + (abs(v(sw)) le 0.02))
print i_off_max_fa i_main_min_fa
* ---- conductance table: the boost probe at gate shift sh from VREF and OUT, OUT 10 mV down
alter vtab dc = 1
alter vsw dc = -0.01
dc vsh -0.5 0.9 0.01
let gx = abs(i(epb))/0.01
let gmn = abs(i(epb2))/0.01
wrdata boost_tab.dat gx gmn
.endc
.end
