* gt_prx: boost pseudo-resistor
* a gigaohm node, b driven node; ga/gb gate drives (gt_bst), wa/wb wells (driven nodes only)
.subckt gt_prx a b ga gb wa wb vss
* four pfet_01v8_lvt 1/2 mirrored about m, as gt_pr: ~30 pA a device at Vsg ~0.1 V (tt), so the
* OUT half's gate stays above VSS for OUT down to VREF - 0.3 V at ss_cold; off with the gates at
* VDD; inner nodes uncontacted shared strips (small junctions into the wells)
XE1 a  ga n1 wa sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.15 pd=2.58 ps=1.25
XE2 n1 ga m  wa sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.15 as=0.15 pd=1.25 ps=1.25
XE3 m  gb n2 wb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.15 as=0.15 pd=1.25 ps=1.25
XE4 n2 gb b  wb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.15 as=0.29 pd=1.25 ps=2.58
* wells to substrate, ~4 x 7 um a half
XDWA vss wa sky130_fd_pr__model__parasitic__diode_pd2nw area=28 perim=22
XDWB vss wb sky130_fd_pr__model__parasitic__diode_pd2nw area=28 perim=22
.ends gt_prx
