* gt_ramp - the gate ramp of the fast-settle switches (one for all three gt_fs of the macro)
*
* Ports: vdd vss fs ib g
*   fs  from gt_seq: 1 = switches closed. While fs = 1, MN holds g at vss (all switches on).
*   ib  ~100 nA sunk by gt_bias (IB_FS), so the ramp current follows the MCU's 1 uA reference,
*       not a threshold: its slope is set to within the mirror and MiM tolerances at every corner.
*   g   to the gates of the three gt_fs; 0 = closed, vdd = open.
*
* Release (fs falls): MN turns off and MP1 charges Cr with I_r = ib / 4 ~ 26 nA:
*   slope I_r / Cr = 26 nA / 4 pF ~ 6.5 mV/us, 0 to vdd in ~280 us (ends ~770 us after enable,
*   before the 1 ms settle window; gt_seq raises READY 16 CLK32 periods after the release).
*   A switch turns off where g passes V(a) + |Vtp| (~1.2 V); its resistance grows one e-fold per
*   n kT/q ~ 36 mV of g, i.e. every ~5.5 us. The switch stops following once R_on Cin exceeds that
*   time, so the OTA noise and the switch's own noise frozen on Cin are band-limited to
*   ~1 / (4 x 5.5 us) ~ 45 kHz instead of the OTA's ~1.6 MHz (noise bench: frozen estimate).
* Close (fs rises): MN discharges Cr in ~0.2 us.
* Power-down: gt_bias blocks ib, so MP0/MP1 carry only leakage; fs = 1 holds g at vss.
* Static current: ib (~100 nA) plus I_r (~26 nA) while active.

.subckt gt_ramp vdd vss fs ib g
* MP0: diode for ib, 4 units of pfet_01v8 1/4 (long L for matching and output resistance);
* Vsg ~ 0.85 V at 100 nA, so ib sits at vdd - 0.85 V, room for gt_bias's cascoded sink
XMP0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MP1: one unit: I_r = ib / 4; in saturation until g is within ~0.15 V of vdd
XMP1 g ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN: pull-down, nfet 0.42/1 (~50 uA at fs = vdd): Cr discharged in ~0.2 us
XMN g fs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cr: 20 units of cap_mim_m3_1 (200 fF each) = 4 pF; with the gates of the three switches
* (~3 x 30 fF) it sets the slope
XCR g vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 mult=20
* estimated wire load: g runs ~300 um of met1 to the three switches
Cw_g g vss 30f
.ends gt_ramp
