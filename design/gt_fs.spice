* gt_fs: fast-settle T-switch
* a gigaohm node, b its driven node, c the clamp (the channel's copy of VREF, or RAW), g the gate from gt_ramp (0 = closed),
* k the clamp's gate from gt_prb (VREF + the Vgs of 1 nA)
* MA and MB share one well on mid; open, MC holds mid at c through MG, so a's junction sits at ~0 V
.subckt gt_fs a b c g k vss
* MA lvt 6/0.35 (shortest lvt: least charge for R_on ~7 kOhm, settle-mode phase margin); two
* fingers with a on the shared inner strip (least junction on the gigaohm node)
XMA mid g a mid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.5 pd=7.16 ps=7 mult=1
* MB, same device; its overlap charge lands on mid and b, both driven
XMB b g mid mid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 mult=1
* MG 1/0.15 on g: joins mid to the clamp only once g is ~0.6 V above c, after MA and MB have let
* go, so the clamp draws no current through MA while it opens (settle spread)
XMG mid g m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
* MC clamp 0.42/4, the replica of gt_prb's XKD: ~35 nS about c against the ramp's coupling and the
* leakage into mid; at most ~1 nA into c when a b high above c forward-biases MB's junction into mid
XMC m2 k c vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* well of mid to substrate, ~7 x 2.4 um, fed by b or c, never by a
XDWM vss mid sky130_fd_pr__model__parasitic__diode_pd2nw area=16.8 perim=18.8
.ends gt_fs
