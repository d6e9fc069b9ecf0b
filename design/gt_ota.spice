* gt_ota: two-stage OTA, cascode-node compensation
* Cc (at the level above) runs from oa to cn; cnb, the output-side booster's input, joins cn above;
* o1, the second-stage gate, is a probe pin
.subckt gt_ota vdd vss inp inn oa o1 cn cnb ib pd
* ---- PMOS bias: self-cascode units, 2/8 under 8/1 (16x the W/L: ~0.18 V left to the long one)
* ib 0.5 uA in: two units of 0.25 uA
XMB ibx ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC ib ib ibx vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 16 units, 4 uA (2 uA a side: gm1 for the 2 kHz gain)
XMT ct ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC cs ib ct vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- input pair: lvt, 4 x 25/2 a side (2 x 4 common centroid; 100 um^2 for flicker), wells on cs
XM1 x1 inn cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=2 m=4 mult=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2 x2 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=2 m=4 mult=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
* pair cascodes: lvt 30/1, wells on their sources (no body effect from cs)
XM1C d1 vc x1 x1 sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2C o1 vc x2 x2 sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cascode gate vc follows cs: the pair's Vsd holds under common mode (CMRR)
* lvt 1/4 at 1/8 of a side's current: ~0.16 V more Vsg than a cascode, at every corner
XMS vc vc cs cs sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its sink: one PMOS unit (0.25 uA) mirrored 1:1, set by ib alone (a sink driven from d1 let
* the OTA rest with no current: failures)
XMKP kp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKPC kb ib kp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKD kb kb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=7.58 ps=7.58
XMK vc kb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=7.58 ps=7.58

* ---- NMOS mirror: lvt 24/8 (192 um^2; lvt: lower flicker and Vgs, room for the pair cascodes)
XM3L c1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM3R cn d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* regulated cascodes 20/1: cn low-impedance for Cc (gm_c >= 3 gm1)
XM5L d1 g5l c1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5R o1 g5r cn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* boosters: lvt 16/0.5 at 0.25 uA, weak inversion: c1 and cn ~0.1 V under d1
XMAL g5l c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAR g5r cnb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* booster loads: one unit each
XMBL bl ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBLC g5l ib bl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR br ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBRC g5r ib br vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* booster compensation: MOS gate 7/7, ~0.4 pF each (the booster's own pole first)
XCBL vss g5l vss vss sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XCBR vss g5r vss vss sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ---- second stage: lvt 9/0.5 at 3 uA (Vgs = the mirror's, so o1 sits at d1: cascodes alike)
XM6 oa o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* load: 12 units (3 uA), vdd-referenced
XM7 po ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7C oa ib po vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- power-down: ib to vdd, oa, o1 and the booster outputs to vss (minimum devices)
XPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 oa pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 g5l pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD5 g5r pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gt_ota
