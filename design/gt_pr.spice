* gt_pr - pseudo-resistor between two gigaohm nodes (INN-OUT, INP-VREF, RAW-MID)
*
*   a -[P1]- n1 -[P2]- m -[P3]- n2 -[P4]- b
*
* Each element is a pfet_01v8 with gate and well on its inner end (n1 or n2): in weak
* inversion with gate = well its current is I0 (exp(v/Vt) - 1), the p+/n-well junction of
* its outer diffusion adding the same law, so each back-to-back pair (P1-P2 on n1, P3-P4 on
* n2) gives I0 tanh(v/2Vt) and the stack I = I0 tanh(V/4Vt): odd about m, even orders
* cancel. Small-signal R = 4 Vt / I0.
* I0 per element at ff 70 C, W/L = 0.42/0.40: channel + junction ~ 0.12 pA -> R ~ 1.0 Tohm
* (>= 400 Gohm); harmonic current of tanh at 250 mV peak = 0.21 I0 ~ 25 fA
* (<= 31 fA = 1e-3 x 2 pi 100 Hz x 200 fF x 250 mV). L = 0.40 um keeps the channel from
* dominating (L = 0.30 um gives ~30 Gohm an element at ff 70 C) and the pair's well small.
* No well or n+ diffusion on a or b: their p+ diffusions sit in the n1 / n2 wells at
* near-zero bias. The inner-node wells are the only junctions to substrate.
*
* Substrate: the cell has no vss port; the n-well/substrate diodes take the p-substrate as
* global node 0. Diode area in um^2 and perimeter in um (the kit's diode model takes them
* unscaled: js = 4.21e-18 A/um^2, jsw = 4.94e-18 A/um at 30 C).
*
* Drawn well of a pair (one p+ strip a|P1|n1|P2|m, n-tap butted to the shared n1 diffusion):
* 1.04 um x 1.97 um = 2.05 um^2, perimeter 6.02 um -> ~12.5 fA at ff 70 C, 0.7 V
* (0.97 fA/um^2 + 1.74 fA/um); ~2.2 fF to substrate.

.subckt gt_pr a b
* outer diffusions: 0.29 um x 0.42 um, pd = 2 (0.29 + 0.42) = 1.42 um (p+ junction sets I0)
* shared inner diffusion: 0.28 um x 0.42 um split between the two devices of a pair
XP1 a  n1 n1 n1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.0588 pd=1.42 ps=0.28 nf=1 mult=1
* P1: forward element for a > n1; 0.42/0.40 -> ~0.25 Tohm at ff 70 C, ~30 Tohm at tt
XP2 m  n1 n1 n1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.0588 pd=1.42 ps=0.28 nf=1 mult=1
* P2: mirror of P1 on the shared well n1 (limits at I0 where P1 conducts)
XP3 m  n2 n2 n2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.0588 pd=1.42 ps=0.28 nf=1 mult=1
* P3: mirror of P2 about m
XP4 b  n2 n2 n2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.0588 pd=1.42 ps=0.28 nf=1 mult=1
* P4: mirror of P1 about m
XDW1 0 n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=2.05 perim=6.02
* well n1 (P1, P2) to substrate: 1.04 x 1.97 um drawn, ~12.5 fA at ff 70 C
XDW2 0 n2 sky130_fd_pr__model__parasitic__diode_pd2nw area=2.05 perim=6.02
* well n2 (P3, P4) to substrate: same well
.ends gt_pr
