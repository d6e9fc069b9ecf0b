* gt_chan: one Gull-Tail channel, balanced capacitive-feedback stage around gt_ota.
* In band  OA = VREF + (Cin/Cf) (ELP - ELN) = VREF + 100 (ELP - ELN).
* Every capacitor is cap_mim_m3_1 built from one 200 fF unit (9.85 x 9.85 um), so Cin/Cf and
* Cin/Cg are ratios of unit counts: Cin 100 units (20 pF), Cf = Cg = 1 unit.
*   Cg = Cf makes the two sides equal dividers: each electrode sees a gain of 100, and the
*   switches' charge injection cancels to first order.
*   Cc 25 units (5 pF) from oa to cn: GBW = gm1/(2 pi Cc) ~ 1.5 MHz with gm1 ~ 50 uS.
* Ports: vdd vss elp eln oa fb vref ib fsg ga gb pd
*   oa  OTA output; fb  feedback side of Cf, gt_pr and gt_fs. The level above joins them at OUT;
*       the loop bench injects between them.
*   fsg gate of the fast-settle switches from gt_ramp: 0 = closed, vdd = open; pd 1 = power-down.
*   ga, gb  gate biases of the pseudo-resistors from gt_prb (VREF - Vb and OUT - Vb).
.subckt gt_chan vdd vss elp eln oa fb vref ib fsg ga gb pd
XCINN eln inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=100 mult=100
XCINP elp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=100 mult=100
XCF fb inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCG vss inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCC oa cn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=25 mult=25
* inverting side: bias INN from the output (half A referred to VREF, half B to OUT);
* non-inverting side: bias INP from VREF (both halves referred to VREF)
XPRN inn fb ga gb vref fb vss gt_pr
XPRP inp vref ga ga vref vref vss gt_pr
XFSN inn fb vref fsg vdd vss gt_fs
XFSP inp vref vref fsg vdd vss gt_fs
XOTA vdd vss inp inn oa cn cn ib pd gt_ota
* estimated wire loads: INN and INP run ~100 um of met2 from the MiM array to the pair; their
* capacitance to vss only divides the loop gain (beta), not the in-band gain Cin/Cf
Cw_inn inn vss 10f
Cw_inp inp vss 10f
* cn to Cc: ~60 um of met2
Cw_cn cn vss 6f
.ends gt_chan
