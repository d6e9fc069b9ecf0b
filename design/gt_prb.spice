* gt_prb - gate biases of the pseudo-resistors (gt_pr), made from IBIAS
*
* Ports: vdd vss ib vref out ga gb
*   ib   ~100 nA sunk by gt_bias (IB_PR)
*   ga   VREF - Vb: half A of every gt_pr (the gigaohm side, and both halves where b sits at VREF)
*   gb   OUT - Vb: half B of the INN-OUT pseudo-resistor
* Vb is the Vsg of a replica pfet_01v8 (20/2, m = 4, well on its source) carrying I_rep = 10 pA,
* made from ib by two 1:100 mirrors: 100 nA -> 1 nA -> 10 pA. Each gt_pr element (two
* pfet_01v8 1/20 in series) at the same Vsg and body bias conducts I_b ~ 0.05 pA; the ratio tracks,
* so R_PR stays within 1.9 to 3.4 Tohm over the corners (prres bench). Vb ~ 0.34 V (ff 70 C) to 0.56 V
* (ss 0 C); at ss_cold, ga sits ~70 mV above vss, where the subthreshold sink still passes ~80 %
* of its current (R_PR ~20 % higher). When OUT swings low, gb meets vss and half B's Vsg falls
* below Vb: its current stays bounded by I_b.
* ga follows VREF and gb follows OUT through the replicas' gate capacitance (~1.4 pF to their
* sources, ~20 fF to vss), so the elements' Vsg holds at 100 Hz.
* Static current: ib + 2 x 1 nA + 2 x 10 pA; power-down: gt_bias blocks ib, every branch is off.

.subckt gt_prb vdd vss ib vref out ga gb
* 100 nA into 100 PMOS units (w=1 l=2, 1 nA each: weak inversion, L = 2 for matching)
XP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit each: 1 nA into each NMOS diode
XPA na ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS diodes, 100 units of w=1 l=2 (10 pA each)
XNDA na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit each: the 10 pA sinks of the replicas; drain junction ~0.3 um^2 (~1 fA at ff 70 C)
XNA ga na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB gb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replicas: pfet_01v8 20/2, m = 4 (W/L = 40), well on the source like the gt_pr elements; four
* fingers each, so the drain (ga, gb) has 2 of 5 diffusion strips: its junction, reverse biased by
* Vb, leaks ~1 pA at ff 70 C, which the 10 pA must swamp (with 4 x 5.8 um^2, R_PR at ff_hot
* rose to 7.4 Tohm)
XRA ga ga vref vref sky130_fd_pr__pfet_01v8 w=75 l=2 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
XRB gb gb out out sky130_fd_pr__pfet_01v8 w=75 l=2 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
* replica wells to substrate (~22 x 10 um each), supplied by VREF and OUT
XDWA vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=220 perim=64
XDWB vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=220 perim=64
* estimated wire loads: ga runs ~400 um of met1 to the three gt_pr, gb ~100 um
Cw_ga ga vss 40f
Cw_gb gb vss 10f
.ends gt_prb
