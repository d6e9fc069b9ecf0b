* gt_pr: biased pseudo-resistor
* a gigaohm node, b driven node; ga/gb gate biases (gt_prb), wa/wb wells (driven nodes only)
.subckt gt_pr a b ga gb wa wb vss
* elements pfet_01v8 1/2: short, so each carries little channel charge for its conductance (the
* kit's charge split jumps where Vds changes sign); L = 2 as the replica in gt_prb
* ---- half A: gate ga, well wa
XE1 a  ga n1 wa sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2 n1 ga n2 wa sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE3 n2 ga n3 wa sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE4 n3 ga m  wa sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- half B: gate gb, well wb; mirror of half A about m (even orders cancel)
XE5 m  gb n5 wb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE6 n5 gb n6 wb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE7 n6 gb n7 wb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE8 n7 gb b  wb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- wells to substrate, ~4 x 12 um a half
XDWA vss wa sky130_fd_pr__model__parasitic__diode_pd2nw area=48 perim=32
XDWB vss wb sky130_fd_pr__model__parasitic__diode_pd2nw area=48 perim=32
.ends gt_pr
