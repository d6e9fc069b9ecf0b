* gt_div: supply divider
* RAW = 7/18 vdd from eighteen equal res_high_po units in one orientation; pd = 1 opens it
* th = 11/18 vdd and tl = 3/18 vdd: the window edges' distance from RAW (4 units each way)
* units 0.35/400 (~0.4 MOhm): 7.2 MOhm, 0.25 uA at 1.8 V; the MID filter (corner << 1 Hz) takes
* its noise, and its 1.7 MOhm at RAW charges Cmid through the closed switch in ~17 us
.subckt gt_div vdd vss pd raw th tl
* power-down switch 4/1: ~10 kOhm on against 7 MOhm; L = 1, not 0.15 (off current at ff_hot)
XSW top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRU1 top u1 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU2 u1 u2 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU3 u2 u3 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU4 u3 u4 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU5 u4 u5 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU6 u5 u6 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU7 u6 th vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU8 th u8 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU9 u8 u9 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU10 u9 u10 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRU11 u10 raw vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD1 raw d1 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD4 d3 tl vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD5 tl d5 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD6 d5 d6 vss sky130_fd_pr__res_high_po w=0.35 l=400
XRD7 d6 vss vss sky130_fd_pr__res_high_po w=0.35 l=400
* estimated wire loads: ~50 um of met1 on RAW, ~200 um on each tap (to both window comparators)
Cw_raw raw vss 8f
Cw_th th vss 20f
Cw_tl tl vss 20f
.ends gt_div
