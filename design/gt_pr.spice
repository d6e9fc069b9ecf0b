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
* Figures (one gt_pr with its two replicas at 10 pA, 250 mV peak across, schematic, plain ngspice
* DC sweep): R = 1.33 Tohm (tt 27 C), 1.15 Tohm (ss 0 C), 3.18 Tohm (ff 70 C): R Cf <= 0.64 s at
* every corner, so a wake-up with a live signal recovers in about a second; high-pass corner
* <= 0.7 Hz; third-harmonic current <= 16 fA (budget 1e-3 x 3 w Cf V = 94 fA); second <= 1.3 fA.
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
