* gt_fs - fast-settle T-switch between a gigaohm node (a) and its driven node (b)
*
*   a -[MA]- mid -[MB]- b        closed: g = 0, MA and MB on, MC off
*            mid -[MC]- c        open:   g = vdd, MA and MB off, MC clamps mid to c
*
* Ports: a b c g vdd vss
*   g is the switch gate from gt_ramp: 0 = closed; on release it rises slowly (a current-limited
*   ramp of ~6.5 mV/us), so the switch turns off over ~5 us per e-fold of its resistance and the
*   noise it leaves frozen on Cin is band-limited (see gt_ramp).
*
* MA and MB share one n-well on mid. With the switch open, mid sits at c (= VREF), so every
* junction on a (MA's p+ diffusion in that well) sits at V(a) - V(c) ~ 0: no biased junction on
* the gigaohm node (leakage rule). MB's p+ on b sits at V(b) - V(c) <= 0.32 V (OUT within 0.38 to
* 1.02 V around VREF), a small forward bias whose current the clamp MC returns to c. With the
* switch closed the well follows a and b, so neither device has back bias: lvt devices with
* Vsg = V(c) >= 0.63 V (ss_cold) stay on.
* No device here draws static current; vdd only names the supply the cell is drawn in.
*
* Sizes: R_on (MA + MB in series) 6.9 kOhm at tt, 20 kOhm at ss_cold, 4.4 kOhm at ff_hot
* (operating point, a = b = c = VREF). With FS = 1 the OTA follower drives Cin (20 pF) through
* R_on and the 10 kOhm electrode: the lag of that pole-zero pair (1/(2 pi (R_on + 10k) Cin) to
* 1/(2 pi 10k Cin)) sets the settle-mode phase margin (review finding R1), hence W = 6 um.
* Gate overlap of MA onto a after turn-off: ~1.5 fF x ~0.6 V ~ 1 fC, equal on the INP and INN
* switches (Cg = Cf), so it cancels to first order at OUT.

.subckt gt_fs a b c g vdd vss
* MA: pfet_01v8_lvt 6/0.35 (L minimum of lvt: least channel charge for the R_on), well on mid
XMA mid g a mid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.5 pd=7.16 ps=7 mult=1
* MB: same device, same well; its overlap charge lands on mid and b, both driven
XMB b g mid mid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 mult=1
* MC: clamp, nfet 0.42/0.15, on once g > V(c) + Vtn; holds mid at c against MB's junction and
* subthreshold current from b (fA to pA)
XMC mid g c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
* the shared well of mid to substrate: ~7 x 2.4 um drawn (two 6 um devices), ~20 fA at ff_hot,
* supplied by b or c, never by a
XDWM vss mid sky130_fd_pr__model__parasitic__diode_pd2nw area=16.8 perim=18.8
.ends gt_fs
