* gt_fs - fast-settle T-switch between a gigaohm node (a) and its driven node (b)
*
*   a -[MA]- mid -[MB]- b        closed (en = 1): g = 0, MA and MB on, MC off
*            mid -[MC]- c        open   (en = 0): g = vdd, MA and MB off, MC clamps mid to c
*
* MA's well is on mid, so with the switch open every junction on a (MA's p+ diffusion in
* that well) sits at V(a) - V(c) ~ 0; MB's well is on vdd. One gate net g drives MA, MB
* (PMOS) and MC (NMOS): the clamp takes over as the switch lets go.
* en -> inv1 -> x -> inv2 -> y -> slow inverter -> g. Closing (y rises): one NMOS pulls g
* down in ~0.1 us. Opening (y falls): g is charged through a stack of eight long PMOS
* (W/L = 0.55/20 each, 160 um of channel) into a 1 pF MiM: t_ramp ~ C vdd / I with
* I ~ 90 nA at tt -> ~20 us, so the channel charge of MA drains back while its gate crosses
* turn-off and only MA's gate overlap onto a is left. All stages are CMOS: no static
* current with en at a rail.

.subckt gt_fs a b c en vdd vss
* enable buffer: restores slow or resistive en edges before the long stack's gates
XI1P x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
* inv1 PMOS: 0.84/0.5, balances the NMOS (trip ~ vdd/2); L = 0.5 um for off-state leakage
XI1N x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* inv1 NMOS: 0.42/0.5, off with en = 0 (leakage: no short-L subthreshold current)
XI2P y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 mult=1
* inv2 PMOS: drives ~0.9 pF of stack gates; ~150 uA -> ~10 ns edge
XI2N y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
* inv2 NMOS: 0.84/0.5, the stack gates fall through it on release
*
* slow stage, pull-up: eight pfet_01v8 0.55/20 in series (L_total = 160 um). The 0.42-wide
* 8-20 um bin has no valid ss model (BSIM4 Pclm < 0), hence W = 0.55.
* I ~ 0.5 uA / 8 x (0.55/0.42) ~ 90 nA at tt, vdd - V(g) > 0.5 V
XU1 u1 y vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU2 u2 y u1  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU3 u3 y u2  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU4 u4 y u3  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU5 u5 y u4  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU6 u6 y u5  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU7 u7 y u6  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
XU8 g  y u7  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nf=1 mult=1
* slow stage, pull-down: 0.42/1 sinks ~20 uA -> g falls in ~0.1 us (fast close)
XPD g y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* ramp capacitor: 5 x 200 fF units (2 fF/um^2) = 1 pF; t_ramp = C vdd / I
XCG g vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=5
*
* switch. MA: lvt 0.42/0.35 (W minimum: gate overlap ~0.1 fF x ~0.6 V after turn-off
* ~ 0.1 fC onto a); lvt so that Vsg = V(c) = 0.63 V at ss_cold still inverts it
XMA mid g a mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* MB: lvt 1.5/0.35, well on vdd (|Vt| raised by ~1 V of back bias): wide for R_on; its
* overlap charge lands on mid and b, both driven
XMB b g mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=1
* MC: clamp, nfet 0.42/0.15; on when g > V(c) + Vtn; holds mid at c against MB's
* subthreshold current from b and mid's junction leakage (fA to pA)
XMC mid g c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* well of mid (MA): ~1.5 x 1.3 um -> ~10 fA at ff 70 C, supplied by c through MC when open
XDWM vss mid sky130_fd_pr__model__parasitic__diode_pd2nw area=1.95 perim=5.6
.ends gt_fs
