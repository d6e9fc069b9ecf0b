* gulltail: the macro, one channel
* OUT = VREF + 100 (ELP - ELN); VREF = 7/18 vdd through the MID filter and gt_buf; pd = 1 is
* power-down; fs from gt_seq (1 = fast-settle switches closed), turned into the gate ramp fsg
.subckt gulltail vdd vss elp eln out vref ibias pd fs
* ---- bias, gate biases, switch gate ramp
XBIAS vdd vss ibias pd ib_ota ib_buf ib_spare ib_fs ib_pr gt_bias
XPRB vdd vss ib_pr vref out ga gb gt_prb
XRAMP vdd vss fs ib_fs fsg gt_ramp
* ---- reference: divider, MID filter (R_PR Cmid << 1 Hz; shorted by the switch while waking;
* wells on RAW, so MID sits at RAW), follower
XDIV vdd vss pd raw gt_div
XPRM mid raw ga ga raw raw vss gt_pr
XFSM mid raw raw fsg vdd vss gt_fs
* Cmid 50 units (10 pF)
XCMID mid vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd vss mid vref vref ib_buf pd gt_buf
* ---- channel: OA and FB meet at OUT, cn and its booster input at cn
XCH vdd vss elp eln out out cn cn vref ib_ota fsg ga gb pd gt_chan
* estimated wire load: ~200 um of met2 on VREF to the channel and the ADC
Cw_vref vref vss 20f
.ends gulltail
