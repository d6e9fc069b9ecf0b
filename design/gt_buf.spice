* gt_buf: reference follower
* five transistors, PMOS (lvt) input so the tail keeps room at VREF = 0.63 V; fb joins out above
.subckt gt_buf vdd vss inp fb out ib pd
* bias diode and tail: pfet_01v8 8/2 at 0.5 uA (Vdsat ~ 0.1 V)
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT cs ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair: pfet_01v8_lvt 20/1 a side at 0.25 uA, wells to cs (weak inversion, Vsg ~ 0.4 to 0.5 V);
* the gate on the output side (M2) is the inverting input, so fb goes there
XM1 d1 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 out fb cs cs sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror: nfet_01v8 4/4 (Vgs ~ 0.5 V < VREF - 0.1 V at ss_cold, so M4 stays saturated)
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output cap: 2 pF MiM (10 units of 200 fF), dominant pole with no load
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* power-down: ib to vdd (tail off), out to vss
XPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1 ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load: ~50 um of met1 on out
Cw_out out vss 8f
.ends gt_buf
