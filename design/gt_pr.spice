* gt_pr: biased pseudo-resistor
* a gigaohm node, b driven node; ga/gb gate biases (gt_prb), wa/wb wells (driven nodes only)
.subckt gt_pr a b ga gb wa wb vss
* four pfet_01v8 1/4 at the replica's Vsg (gt_prb), mirrored about m (even orders cancel);
* short L: little channel charge for the conductance (the kit's charge split jumps where Vds
* changes sign); inner nodes are uncontacted shared strips (small junctions into the wells)
XE1 a  ga n1 wa sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.15 pd=2.58 ps=1.25
XE2 n1 ga m  wa sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.15 as=0.15 pd=1.25 ps=1.25
XE3 m  gb n2 wb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.15 as=0.15 pd=1.25 ps=1.25
XE4 n2 gb b  wb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.15 as=0.29 pd=1.25 ps=2.58
* wells to substrate, ~4 x 11 um a half
XDWA vss wa sky130_fd_pr__model__parasitic__diode_pd2nw area=44 perim=30
XDWB vss wb sky130_fd_pr__model__parasitic__diode_pd2nw area=44 perim=30
.ends gt_pr
