* gulltail: the Gull-Tail macro, one channel.
*   OUT = VREF + 100 (ELP - ELN), 20 Hz to 2 kHz; VREF = 7/18 VDD, filtered and buffered.
* Ports: vdd vss elp eln out vref ibias pd fs
*   ibias 1 uA from the MCU's reference; pd 1 = power-down; fs from the sequencer gt_seq
*   (1 = fast-settle switches closed). gt_ramp turns fs into the switches' gate fsg, which falls
*   at once when fs rises and rises over ~280 us when fs falls (soft release, review finding R11).
* MID filter: RAW -[gt_pr || gt_fs]- MID, Cmid 10 pF to vss: corner 1/(2 pi R_PR Cmid) < 0.04 Hz
* with R_PR >= 0.47 TOhm, so 0.389 vdd ripple on RAW is > 80 dB down at 1 kHz; FS shorts the
* filter during wake so MID reaches RAW within the settle time.
.subckt gulltail vdd vss elp eln out vref ibias pd fs
XBIAS vdd vss ibias pd ib_ota ib_buf ib_spare ib_fs ib_pr gt_bias
XPRB vdd vss ib_pr vref out ga gb gt_prb
XRAMP vdd vss fs ib_fs fsg gt_ramp
XDIV vdd vss pd raw gt_div
XPRM mid raw ga ga raw raw vss gt_pr
XFSM mid raw raw fsg vdd vss gt_fs
XCMID mid vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd vss mid vref vref ib_buf pd gt_buf
XCH vdd vss elp eln out out cn cn vref ib_ota fsg ga gb pd gt_chan
* estimated wire load: VREF runs ~200 um of met2 to the channel and the ADC
Cw_vref vref vss 20f
.ends gulltail
