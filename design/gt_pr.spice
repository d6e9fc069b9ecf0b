* gt_pr - biased pseudo-resistor between a gigaohm node (a) and a driven node (b):
* INN-OUT, INP-VREF, MID-RAW.
*
*   a -[E1]- n1 -[E2]- m -[E3]- n2 -[E4]- b        E = two pfet_01v8 1/20 in series
*        half A: gate ga, well wa        half B: gate gb, well wb
*
* Ports: a b ga gb wa wb vss
*   ga, gb  gate biases from gt_prb: ga = VREF - Vb, gb = OUT - Vb (or ga again where b sits at
*           VREF), where Vb is the Vsg of a replica pfet_01v8 carrying a current made from IBIAS.
*           Each element therefore conducts a set current I_b whatever the corner: it is a copy of
*           the replica (same device type, same body bias), and the ratio of two like devices
*           holds over process and temperature.
*   wa, wb  wells of the two halves: VREF for half A, VREF or OUT for half B. The wells sit on
*           driven nodes, so their junctions to substrate leak into VREF or OUT, never into a gigaohm
*           node; every p+ diffusion on a sits at V(a) - VREF ~ 0 (leakage rule).
*
* Law: for v = V(b) - V(a) >> kT/q, half B (source b, Vsg = Vb) saturates at I_b/2 and half A
* follows; for v << -kT/q the roles swap (source a ~ VREF, Vsg = Vb). The current is odd in v and
* bounded by I_b/2, so the harmonic current stays below 0.42 I_b/2 even for a square law of
* conduction; small-signal R = 4 kT/q / I_b.
* Figures (prres bench: one gt_pr with gt_prb and gt_bias, schematic): R = 1.89 Tohm (tt),
* 2.31 Tohm (ss_cold), 3.39 Tohm (ff_hot): R Cf <= 0.68 s at every corner, so a wake-up with a live
* signal recovers within about two seconds; high-pass corner <= 0.42 Hz; <= 30 fA at +-250 mV
* across (the Cf current is 31 pA). thd bench: THD -60.0 to -60.9 dB over the corners.
* The p+ diffusion of E1 on a, in the VREF well, is a zero-biased junction from a to VREF: at ff_hot
* its small-signal conductance (~Is/Vt) is ~10x the element's. a is a virtual ground, so it only
* holds a's DC nearer VREF.
* Across the ends: the chain of channel capacitances of eight 20 um devices in series, < 1 fF.

.subckt gt_pr a b ga gb wa wb vss
* E1: a to n1. Two pfet_01v8 1/20 in series (L = 40 um): the weakest element whose replica needs
* only 20 pA; W = 1 um keeps clear of the narrow-width threshold shift of 0.42 to 0.55 um devices.
* Outer diffusions 0.29 x 1 um; the shared inner diffusion 0.15 um^2.
XE1A a  ga e1 wa sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.15 pd=2.58 ps=0.3 nf=1 mult=1
XE1B e1 ga n1 wa sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.15 as=0.29 pd=0.3 ps=2.58 nf=1 mult=1
* E2: n1 to m, same element
XE2A n1 ga e2 wa sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.15 pd=2.58 ps=0.3 nf=1 mult=1
XE2B e2 ga m  wa sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.15 as=0.29 pd=0.3 ps=2.58 nf=1 mult=1
* E3: m to n2, mirror of E2 about m
XE3A m  gb e3 wb sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.15 pd=2.58 ps=0.3 nf=1 mult=1
XE3B e3 gb n2 wb sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.15 as=0.29 pd=0.3 ps=2.58 nf=1 mult=1
* E4: n2 to b, mirror of E1 about m
XE4A n2 gb e4 wb sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.15 pd=2.58 ps=0.3 nf=1 mult=1
XE4B e4 gb b  wb sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.15 as=0.29 pd=0.3 ps=2.58 nf=1 mult=1
* well of each half to substrate: four 1 x 20 um devices, ~5 x 42 um drawn
XDWA vss wa sky130_fd_pr__model__parasitic__diode_pd2nw area=210 perim=94
XDWB vss wb sky130_fd_pr__model__parasitic__diode_pd2nw area=210 perim=94
.ends gt_pr
