* gt_prb: pseudo-resistor gate biases
* ga = VREF - Vb (half A of every gt_pr), gb = OUT - Vb (half B of the INN-OUT one); Vb is a
* replica's Vsg at a current made from ib (~100 nA from gt_bias); ga and gb follow VREF and OUT
* through the replicas' gate capacitance
.subckt gt_prb vdd vss ib vref out ga gb
* ---- 100 nA -> 1 nA: 100 PMOS units 1/2 (weak inversion; L = 2 for matching)
XP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA na ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- 1 nA -> ~10 pA: 100 lvt NMOS diodes 1/2 against one standard 1.5/2; the threshold step
* between the two types falls with temperature, so the replica current rises with it and R_PR
* falls (0.85 Tohm at ss_cold, 0.60 at ff_hot): THD at the cold end, offset gain at the hot end
XNDA na na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA ga na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB gb nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- replicas: pfet_01v8 300/4 (W/L 75 against an element's 1/4), well on the source as the
* elements'; four fingers, so the drain is two inner strips: its junction leaks fA at 70 C,
* far below the replica current
XRA ga ga vref vref sky130_fd_pr__pfet_01v8 w=75 l=4 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
XRB gb gb out out sky130_fd_pr__pfet_01v8 w=75 l=4 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
* replica wells to substrate (~40 x 12 um each), fed by VREF and OUT
XDWA vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=480 perim=104
XDWB vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=480 perim=104
* ---- estimated wire loads: ga ~400 um of met1 to the three gt_pr, gb ~100 um
Cw_ga ga vss 40f
Cw_gb gb vss 10f
.ends gt_prb
