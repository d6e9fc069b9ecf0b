* gt_prb: pseudo-resistor and clamp gate biases
* ga = VREF - Vb (half A of every gt_pr), gb1 = OUT1 - Vb and gb2 = OUT2 - Vb (half B of each
* channel's INN-OUT element, each on its own channel's OUT); Vb is a replica's Vsg at a current made
* from ib (~100 nA from gt_bias). kc = VREF + the Vgs of an NMOS at 1 nA: the gate of every gt_fs
* clamp, which so carries at most ~1 nA
.subckt gt_prb vdd vss ib vref out1 out2 ga gb1 gb2 kc
* ---- 100 nA -> 1 nA: 100 PMOS units 1/2 (weak inversion; L = 2 for matching), four outputs
XP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA na ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 nb1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 nb2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC kc ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- 1 nA -> ~10 pA: 100 lvt NMOS diodes 1/2 against one standard 1.5/2; the threshold step
* between the two types falls with temperature, so the replica current rises with it and R_PR
* falls (0.85 Tohm at ss_cold, 0.60 at ff_hot): THD at the cold end, offset gain at the hot end
XNDA na na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDB1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDB2 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA ga na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB1 gb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB2 gb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- replicas: pfet_01v8 300/4 (W/L 75 against an element's 1/4), well on the source as the
* elements'; four fingers, so the drain is two inner strips: its junction leaks fA at 70 C,
* far below the replica current
XRA ga ga vref vref sky130_fd_pr__pfet_01v8 w=75 l=4 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
XRB1 gb1 gb1 out1 out1 sky130_fd_pr__pfet_01v8 w=75 l=4 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
XRB2 gb2 gb2 out2 out2 sky130_fd_pr__pfet_01v8 w=75 l=4 nf=4 m=4 mult=4 ad=10.9 as=16.3 pd=76.2 ps=77.7
* replica wells to substrate (~40 x 12 um each), fed by VREF, OUT1 and OUT2
XDWA vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=480 perim=104
XDWB1 vss out1 sky130_fd_pr__model__parasitic__diode_pd2nw area=480 perim=104
XDWB2 vss out2 sky130_fd_pr__model__parasitic__diode_pd2nw area=480 perim=104
* ---- clamp gate: 1 nA into an NMOS diode on VREF, the same device as each clamp (gt_fs XMC), so a
* clamp saturates at ~1 nA: a railed OUT cannot push more than that into VREF through it
XKD kc kc vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- estimated wire loads: ga ~600 um of met1 to the five gt_pr, gb1 and gb2 ~100 um each, kc
* ~600 um to the five gt_fs
Cw_ga ga vss 60f
Cw_gb1 gb1 vss 10f
Cw_gb2 gb2 vss 10f
Cw_kc kc vss 60f
.ends gt_prb
