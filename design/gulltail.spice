* gulltail: the macro, two channels on one reference
* OUTn = VREF + 100 (ELPn - ELNn); VREF = 7/18 vdd through the MID filter and gt_buf, common to both
* channels; pd = 1 is power-down. From gt_seq: fs (1 = every fast-settle switch closed: the wake),
* rsn (channel n's two switches closed: a restore). To gt_seq: ovrn (OUTn outside the window
* VREF +- 4/18 vdd)
.subckt gulltail vdd vss elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2
* ---- bias, gate biases (gb1, gb2 each on its own channel's OUT), switch gate ramps
XBIAS vdd vss ibias pd ib_ota1 ib_ota2 ib_buf ib_fs ib_pr ib_ovr1 ib_ovr2 gt_bias
XPRB vdd vss ib_pr vref out1 out2 ga gb1 gb2 kc gt_prb
XRAMP vdd vss fs rs1 rs2 ib_fs fsg fsg1 fsg2 gt_ramp
* ---- reference: divider (and the window's taps), MID filter (R_PR Cmid << 1 Hz; shorted by the
* switch while waking; wells on RAW, so MID sits at RAW), follower
XDIV vdd vss pd raw th tl gt_div
XPRM mid raw ga ga raw raw vss gt_pr
XFSM mid raw raw fsg kc vss gt_fs
* Cmid 50 units (10 pF)
XCMID mid vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd vss mid vref vref ib_buf pd gt_buf
* ---- channels: in each, OA and FB meet at OUTn, cn and its booster input at cnn; its window and
* restore follower (rrn)
XCH1 vdd vss elp1 eln1 out1 out1 cn1 cn1 vref rr1 ib_ota1 fsg1 kc ga gb1 pd gt_chan
XOVR1 vdd vss out1 vref raw th tl ib_ovr1 pd rr1 rr1 ovr1 gt_ovr
XCH2 vdd vss elp2 eln2 out2 out2 cn2 cn2 vref rr2 ib_ota2 fsg2 kc ga gb2 pd gt_chan
XOVR2 vdd vss out2 vref raw th tl ib_ovr2 pd rr2 rr2 ovr2 gt_ovr
* estimated wire load: ~300 um of met2 on VREF to both channels and the ADC
Cw_vref vref vss 30f
.ends gulltail
