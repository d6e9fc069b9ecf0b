* gt_ramp: switch gate ramp
* fs = 1 holds g at vss (switches closed); on fs falling, ib/4 charges 4 pF: ~6.5 mV/us, so the
* switches open one e-fold of resistance every ~5 us (soft release, frozen noise band-limited)
.subckt gt_ramp vdd vss fs ib g
* diode for ib: 4 units 1/4 (long L: matching, output resistance; ib ~0.85 V under vdd)
XMP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ramp current: one unit, ib/4
XMP1 g ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down 0.42/1: ~50 uA, Cr emptied in ~0.2 us
XMN g fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cr 20 units (4 pF): the slope, against ~5 x 30 fF of switch gates
XCR g vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 mult=20
* estimated wire load: ~500 um of met1 on g, to the five switches
Cw_g g vss 50f
.ends gt_ramp
