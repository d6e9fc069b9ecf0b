* gt_chan: one amplifier channel
* oa OTA output, fb feedback side (joined at OUT above; the loop bench injects between them);
* cn, cnb the compensation node and its booster's input (joined above; the loop bench injects
* between them); fsg switch gate (0 = closed), kc the switches' clamp gate; ga, gb pseudo-resistor
* gate biases (gb this channel's own); rr the INP switch's driven end and both switches' clamp
* (VREF's copy from the restore follower)
.subckt gt_chan vdd vss elp eln oa fb cn cnb vref rr ib fsg kc ga gb pd
* ---- capacitors: cap_mim_m3_1 units of 200 fF (9.85 x 9.85), gain Cin/Cf = 100 by unit count
* Cin 100 units: kT/C and input noise at 10 kOhm source
XCINN eln inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=100 mult=100
XCINP elp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=100 mult=100
* Cf, and Cg = Cf: equal dividers on both sides, so switch injection cancels
XCF fb inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCG vss inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Cc 25 units (5 pF) from oa to cn: GBW ~ 1 MHz
XCC oa cn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=25 mult=25
* ---- bias: INN from the output (half A at VREF, half B at OUT), INP from VREF
XPRN inn fb ga gb vref fb vss gt_pr
XPRP inp vref ga ga vref vref vss gt_pr
* both switches clamp their middle node to rr, VREF's copy from the restore follower: a closing
* switch's edge, or a railed OUT's junction current, goes into the follower, never into VREF
XFSN inn fb rr fsg kc vss gt_fs
* INP's switch returns it to rr (never onto VREF: its charge goes to the restore follower)
XFSP inp rr rr fsg kc vss gt_fs
XOTA vdd vss inp inn oa o1 cn cnb ib pd gt_ota
* output limiter lvt 1/1, gate on the OTA's PMOS bias line (~VDD - 0.85 V), well on oa: takes the
* output stage's 3 uA once oa is ~0.45 V under VDD, so a railed OUT leaves the switch's b-side
* device off (at VDD it passes ~1.7 uA at 70 C into the middle node, and the gigaohm side leaks)
XLIM vss ib oa oa sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads: ~100 um of met2 on INN and INP, ~60 um on cn
Cw_inn inn vss 10f
Cw_inp inp vss 10f
Cw_cn cn vss 6f
.ends gt_chan
