* gt_ota: two-stage OTA of Gull-Tail with indirect compensation.
* Cc returns from the output oa to cn, the source of the output-side cascode of the first stage's
* NMOS load (a low-impedance node), never to the second-stage gate o1: supply ripple is not coupled
* onto the output the way a Miller capacitor couples it.
*
* Ports: vdd vss inp inn oa cn ib pd
*   ib  1 uA sunk by gt_bias (IB_OTA); the OTA makes all its VDD-referenced biases from it.
*   pd  1 = power-down: tail cut, PMOS gates at vdd, oa pulled to vss.
*   cn  brought out so that the level above places Cc (kit MiM) from oa to cn.
*
* Junction areas: ad = as = 0.29 um x w (one contact row), pd = ps = 2 (w + 0.29) um, per device.
* Currents at tt: tail 4 uA (2 uA a side), boosters 2 x 0.25 uA, second stage 3 uA, bias legs
* 1 + 0.5 uA: 9 uA of the 11 uA budget.
.subckt gt_ota vdd vss inp inn oa cn ib pd

* ---- bias: ib (1 uA) through the PMOS diode MB1 and R_C sets vbp (VDD-referenced) and
* vbpc = vbp - 1 uA x 200 kOhm, so every PMOS cascode leaves 0.2 V across its mirror device.
* Unit PMOS current source: pfet_01v8 w=1 l=4 at 0.25 uA (moderate inversion, Vsg ~ 0.9 V);
* long L for output resistance (the tail and the second-stage load set PSRR).
XMB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R_C: 200 kOhm res_high_po, 0.35 um wide (325 Ohm/sq: 615 squares, 2 x 100 um in series)
XRC1 vbp rcm vss sky130_fd_pr__res_high_po w=0.35 l=125
XRC2 rcm ib vss sky130_fd_pr__res_high_po w=0.35 l=125
* vbpc is the ib node itself: gt_bias's cascoded sink holds it at vbp - 0.2 V.

* ---- input stage: pfet_01v8_lvt pair, 100 um^2 a side (flicker: pair <= 3.5 uVrms),
* 4 x (25/1) units a side for a 2 x 4 common centroid; wide and short keeps Vsg <= 0.52 V at
* ss_cold (VREF 0.63 V -> source 1.15 V, 0.47 V left for the cascoded tail). Wells to the
* common source node cs: no junction to a VDD well on inp or inn (PSRR, leakage rule).
XM1 d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=1 m=4 mult=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2 o1 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=1 m=4 mult=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
* tail 4 uA = 16 units; cascoded (Mtc) so the tail current does not follow vdd
XMT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTC cs ib ct vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- NMOS load: cascoded mirror, nfet_01v8 30/6 = 180 um^2 a device (its NOIA is 8x the
* PMOS's: mirror flicker <= 3.5 uVrms); d1 = Vgs(M3) ~ 0.56 V. Mirror pole gm3/Cgs ~ 3 MHz, counted
* in the settle-mode phase margin.
XM3L c1 d1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM3R cn d1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cascodes, regulated: the booster MA* holds its source at Vgs(MA) ~ 0.4 V and drives the cascode
* gate, so the impedance at cn is 1/(gm5 (1 + A_b)): gm_c >= 3 gm1 (review finding R1).
XM5L d1 g5l c1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5R o1 g5r cn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* boosters: nfet_01v8_lvt 2/1 at 0.25 uA (Vgs ~ 0.4 V, one Vth below o1 ~ 0.6 V)
XMAL g5l c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAR g5r cn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* booster loads: one PMOS unit each (0.25 uA)
XMBL g5l vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR g5r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* booster compensation: 2 MiM units (400 fF) on each booster output. The booster loop (cn -> MAR ->
* g5r -> M5R -> cn) has two integrating nodes, g5r and cn (Cc on it): without Cb its ~15 MHz pole
* pair peaked the settle-mode loop gain above 0 dB (loop bench). Cb puts the booster's own pole
* first: booster unity gain ~ gm_MA / (2 pi Cb) ~ 3 MHz, still ~3x boost at the 0.75 MHz crossing.
XCBL g5l vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2
XCBR g5r vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2 mult=2

* ---- second stage: NMOS common source, 3 uA; gm2 ~ 80 uS sets the non-dominant pole with
* the 2 pF load. M6 6/0.5 keeps Vgs ~ 0.6 V so o1 stays 0.2 V above cn.
XM6 oa o1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load: VDD-referenced cascoded PMOS, 12 units (3 uA); linear over 0.38 to 1.02 V:
* vdd - 0.2 - Vdsat(M7C) >= 1.02 V at ff_hot and >= 0.88 V at ss_cold
XM7 po vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7C oa ib po vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- power-down: pdb = not pd (kit inverter); vbp and the booster gates forced off
XPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vbp to vdd: every PMOS source (tail, loads) off
XPD1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* oa, o1 and the booster outputs to vss
XPD2 oa pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 g5l pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD5 g5r pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads (removed when the core is drawn): 30 um of met1 at ~0.15 fF/um
Cw_o1 o1 vss 5f
Cw_cn cn vss 5f
Cw_oa oa vss 5f
.ends gt_ota
