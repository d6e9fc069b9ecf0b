* gt_ramp: switch gate ramps
* g: the MID filter's switch, closed (0) while fs; gc1, gc2: channel n's two switches, closed
* while fs or rsn. Each falls at once and, once released, is charged by ib/4 into 4 pF: ~6.5 mV/us,
* so its switches open one e-fold of resistance every ~5 us (soft release, frozen noise
* band-limited); a ramp at the top draws nothing
.subckt gt_ramp vdd vss fs rs1 rs2 ib g gc1 gc2
* diode for ib: 4 units 1/4 (long L: matching, output resistance; ib ~0.85 V under vdd)
XMP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- MID filter ramp
* ramp current: one unit, ib/4
XMP1 g ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down 0.42/1: ~50 uA, Cr emptied in ~0.2 us
XMN g fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cr 20 units (4 pF): the slope
XCR g vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 mult=20
* ---- channel 1 ramp: the same unit, pulled down by fs or rs1
XMP11 gc1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN11 gc1 fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 gc1 rs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR1 gc1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 mult=20
* ---- channel 2 ramp
XMP21 gc2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN21 gc2 fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN22 gc2 rs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR2 gc2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 mult=20
* estimated wire loads: ~200 um of met1 on g, ~300 um on each channel's ramp (two switches)
Cw_g g vss 20f
Cw_gc1 gc1 vss 30f
Cw_gc2 gc2 vss 30f
.ends gt_ramp
