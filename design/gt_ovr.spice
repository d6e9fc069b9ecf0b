* gt_ovr: window comparator and restore follower
* out the channel's OUT; vref, raw, th, tl gate inputs (raw = 7/18, th = 11/18, tl = 3/18 vdd);
* ib a ~26 nA sink from gt_bias; pd = 1 power-down (ovr = 0, rr to vss); rr the follower's output,
* driven whenever pd = 0, rrf its inverting input (joined to rr above; the loop bench opens it);
* ovr 1.8 V logic, 1 while OUT is outside VREF +- (th - raw)
* Every gate that reads VREF reads vrf, its RC copy. Edges follow VREF: hi trips at
* (out - th) = (vref - raw), lo at (tl - out) = (raw - vref); each
* a differential difference stage, two matched pairs into one mirror, every pair tens of mV from
* balance at its trip point. The follower never switches while awake: its start and stop would
* kick VREF through its input devices' gates
.subckt gt_ovr vdd vss out vref raw th tl ib pd rr rrf ovr
* ---- logic: pdb = not pd
* L = 0.5: a tenth of the minimum device's off current at 70 C
XIP1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- vref's copy vrf, the only input on vref: 2.4 MOhm (six res_high_po units 0.35/400) to 4 pF
* (20 MiM units), 10 us. A restore yanks rr by up to ~0.3 V and the follower's input devices'
* sources with it; their gates then kick ~10 fC, which 4 pF takes (~3 mV on vrf) and the resistor
* returns to VREF over ~10 us, so VREF sees nA for microseconds, not a step of charge
XRV1 vref v1r vss sky130_fd_pr__res_high_po w=0.35 l=400
XRV2 v1r v2r vss sky130_fd_pr__res_high_po w=0.35 l=400
XRV3 v2r v3r vss sky130_fd_pr__res_high_po w=0.35 l=400
XRV4 v3r v4r vss sky130_fd_pr__res_high_po w=0.35 l=400
XRV5 v4r v5r vss sky130_fd_pr__res_high_po w=0.35 l=400
XRV6 v5r vrf vss sky130_fd_pr__res_high_po w=0.35 l=400
XCVR vrf vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 mult=20

* ---- bias: ib (~26 nA) into 4 PMOS units 2/8 (~6 nA a unit, near weak inversion)
XPB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: ib to vdd (ib is off and would leave it floating)
XPBU ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS reference for the hi edge's tails: one unit into an NMOS unit 2/8
XPBN nn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB0 nn nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the second stages' sinks on a reference of their own (ns): their drains swing rail to rail and
* would kick the tails' gate nn (and so sb, raw and vref)
XPBS ns ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBS ns ns vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gate vc = vref + the Vsg of a PMOS lvt 1/4 at one unit: follows vref over the corners;
* 1 pF (5 units) takes the cascodes' kick, so its gate on vref sees ~uV
XPVC vc ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFVC vss vrf vc vc sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVC vc vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5 mult=5

* ---- hi edge: NMOS pairs (out, th) at 1.0 to 1.25 V and (raw, vref) at 0.63 to 0.77 V
* tails: one unit each
XTA sa nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB sb nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pairs nfet_01v8 8/4 (32 um^2, matching; W/L 2 leaves sb ~0.2 V for its tail at 0.63 V)
XA1 xh out sa vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2 yh th sa vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1 bx raw sb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2 by vrf sb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes nfet_01v8 8/1 on vc: hold the (raw, vref) pair's drains whatever xh, yh do, so a flip
* moves neither sb nor a drain of vref's device (nor raw, the pair's other gate)
XBC1 xh vc bx vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBC2 yh vc by vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load mirror lvt 8/2 (yh ~0.3 to 0.45 V under vdd: room for the cascodes at 1.62 V); vref's
* device on the diode side
XLH1 yh yh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLH2 xh yh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* clamp: lvt diodes 1/1 each way between xh and yh (off at balance): xh within ~0.35 V of yh
XKH1 xh xh yh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKH2 yh yh xh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage lvt 0.42/2 against one NMOS unit (trips ~0.1 V under yh; W/L 0.2: ~0.05 nA off
* in power-down at 70 C); h = 1 above the edge
XSH h xh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIH h ns vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: xh, yh to vdd, h to vss
XPXH xh pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPYH yh pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH h pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- lo edge: PMOS pair (tl, out) at 0.27 to 0.33 V folded by NMOS mirrors, NMOS pair
* (raw, vref) cascoded as the hi edge's, into a load like the hi edge's
XTC sc ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 fx out sc sc sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2 fy tl sc sc sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* folding mirrors nfet_01v8 4/2: out's share pulls on xl, tl's on yl (fx starts from 0 V at a
* trip: its gates are kept small for speed)
XFX fx fx vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFX2 xl fx vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFY fy fy vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFY2 yl fy vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTD sd nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vref's device on xl: xl pulls harder as out falls below tl - (raw - vref)
XD1 dy raw sd vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2 dx vrf sd vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDC1 yl vc dy vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDC2 xl vc dx vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLL1 yl yl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLL2 xl yl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKL1 xl xl yl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKL2 yl yl xl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage as the hi edge's; lo = 1 below the edge
XSL lo xl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIL lo ns vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXL xl pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPYL yl pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL lo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- ovr = h or lo: nor, then an inverter that drives a flop input and ~20 fF of wire
XRP1 nr1 h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2 nr lo nr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1 nr h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 nr lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.5 (a 0.15 device passes ~20 nA off at 70 C, ff)
XOP3 ovr nr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON3 ovr nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- restore follower: class AB, one high-impedance node (rr)
* M1 (gate vref) sources into rr through the mirror P; M2 (gate rrf) sinks from rr. Each one's
* source is held by a flipped voltage follower on the other input (Ma on rrf, Mb on vref, each at
* ib1 = 13 nA), so at balance each carries 13 nA and either grows exponentially with the error:
* the follower returns INP's charge (6 pC for 300 mV) at uA
* ib1: two units each, off in power-down
XSW1 v1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB1 y1 ib v1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW2 v2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB2 y2 ib v2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* followers and inputs: nfet_01v8 6/4 (24 um^2: offset), each input beside its follower
XMA y1 rrf x1 vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1 p1 vrf x1 vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB y2 vrf x2 vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 rr rrf x2 vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* shunts 2/1: sink ib1 plus the input's current, uA when needed
XMC1 x1 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* FVF loop compensation: 200 fF on each shunt gate
XCY1 y1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCY2 y2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* mirror P 6/4
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2 rr p1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* power-down: shunt gates to vss, p1 to vdd, rr to vss (INP at vss through the closed switch)
XOY1 y1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOY2 y2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP p1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOR rr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* th, tl 5 units (1 pF) each: a fast OUT step kicks sa (sc) and through its pair's Cgs the tap,
* which the divider string carries to raw; the capacitor takes the charge
XCTH th vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5 mult=5
XCTL tl vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5 mult=5
* rr 2 units (400 fF): the loop's own pole with the switch open
XCO rr vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2
* ---- estimated wire loads: ~100 um of met1 on rr, ~50 um on xh, yh, xl, yl
Cw_rr rr vss 10f
Cw_xh xh vss 5f
Cw_yh yh vss 5f
Cw_xl xl vss 5f
Cw_yl yl vss 5f
.ends gt_ovr
