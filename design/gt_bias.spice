* gt_bias: current references
* IBIAS (1 uA from the MCU) into a self-cascode NMOS diode; each output a cascoded sink on the
* same gate (no self-biased loop); pd = 1 blocks IBIAS and pulls the gate to vss
.subckt gt_bias vdd vss ibias pd ib_ota1 ib_ota2 ib_buf ib_fs ib_pr ib_ovr1 ib_ovr2
* pdb = not pd
XPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* series switch: 2/0.15 NMOS, Ron ~ 5 kOhm at 1 uA (5 mV, no headroom cost); off in power-down
XMS ibias pdb g vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference diode: bottom 4/8 (W/L 0.5, L long for output resistance and matching: sigma(Vt) ~ 1.7 mV)
XMN0 s0 g vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top 16/1: W/L 32x the bottom's, so the bottom device is left ~0.15 V of drain voltage
XMC0 g g s0 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ib_ota1: 1:2 (0.5 uA), channel 1's OTA
XMN1 s1 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 ib_ota1 g s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_buf: 1:2 (half width: 2/8 under 8/1)
XMN2 s2 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 ib_buf g s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_ota2: 1:2 (0.5 uA), channel 2's OTA: the same unit as ib_ota1, drawn beside it
XMN3 s3 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 ib_ota2 g s3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_fs: 1:9.5 (bottom 0.42/8, W/L 0.0525 against 0.5; top 1.68/1 keeps the 32x self-cascode
* ratio): ~105 nA
XMN4 s4 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 ib_fs g s4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ib_pr: as ib_fs, ~105 nA
XMN5 s5 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC5 ib_pr g s5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ib_ovr1, ib_ovr2: 1:38, ~23 nA each, the window comparators' and restore followers' units:
* bottom two 0.42/16 in series (W/L 0.013; the kit bins stop at L = 20), top 0.42/1 keeps
* the 32x self-cascode ratio
XMN6A s6a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6B s6 g s6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC6 ib_ovr1 g s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7A s7a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7B s7 g s7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC7 ib_ovr2 g s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down: g to vss
XPD1 g pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load: the gate line g across the seven mirrors, ~130 um of met1
Cw_g g vss 20f
.ends gt_bias
