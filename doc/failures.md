# Design failures

Each failure met while designing Gull-Tail, with its cause and its fix. Figures come from
ngspice runs on the schematic (kit models of sky130A, libs.tech/combined) unless a line says otherwise.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | all | Copies given as `mult=4` drew the current of one device (an OTA tail of 1 uA, not 4 uA). | In the kit's device subcircuits, `mult` only scales the mismatch sigma; the instance multiplier is ngspice's `m`. | Every multiple device is written `m=N mult=N`: `m` multiplies, `mult` keeps the mismatch of one large device. |
| 2 | gt_ota | First operating point with OA and INN at VDD, o1 at 0 V. | Inputs swapped: with an NMOS mirror load, the gate on the mirror's output side (o1) is the non-inverting input of the two-stage OTA; INN sat there, so the follower had positive feedback. | INN on the diode side (XM1, d1), INP on the o1 side (XM2). |
| 3 | gt_buf | VREF at 0 V in the first run of bias, divider and follower. | The same swap, in a single stage: the output-side gate of a five-transistor OTA is its inverting input. | fb on the output side (XM2), inp (MID) on the diode side (XM1). |
| 4 | gt_ota | Tail mirror left with 0.16 V across it, at the edge of saturation (Vdsat 0.158 V). | pfet_01v8 units of w=1 l=4 at 0.25 uA are in strong inversion with Vsg ~ 1.2 to 1.3 V: Vdsat ~ 0.16 V, close to the 0.2 V that the cascode bias leaves. | Units of w=8 l=2 (moderate inversion, Vdsat ~ 0.1 V), and R_C raised from 200 to 250 kOhm so the mirror devices keep ~0.2 V after the cascode's body effect. |
| 5 | gt_ota | A first pair of pfet_01v8_lvt 10/10 needed Vsg = 0.77 V (tt) and 0.88 V (ss_cold) at 2 uA: with VREF 0.63 V its source would sit at 1.5 V of a 1.62 V supply, no room for a cascoded tail. | The lvt device's threshold rises steeply with channel length in this kit (100/1: 0.38 V; 50/2: 0.47 V; 25/4: 0.56 V at tt). | Pair of 4 x (25/1) a side: 100 um^2 kept for flicker, Vsg 0.51 V at ss_cold, 0.47 V left for the tail. |
| 6 | benches | At ss_cold and ff_hot the decks ran at 1.8 V. | Each deck carried its own `.param vdd=1.8`, read after the corner's `.param vdd` that signoff supplies, so it overrode it. | No deck sets vdd; control blocks take the supply from `v(vdd)` after the first op. |
| 7 | benches | The loop bench printed the same phase margin for the run and settle modes; the noise bench's settle part printed nothing. | `alter vfs dc = {vdd}`: braces are not evaluated in the control language, the alter failed and FS never closed. | The supply value goes through a control variable (`set vddval = "$&vddv"`, `alter vfs dc = $vddval`). |
| 8 | gt_fs | pm_settle 36.7 deg at tt. | The first T-switch (pfet_01v8_lvt 0.42/0.35 on the a side, 1.5/0.35 with its well at VDD on the b side) had 78 kOhm on: with Cin 20 pF and the 10 kOhm electrode it put a lagging pole-zero pair inside the settle-mode loop; the b-side device's back bias made it worse at ss_cold. | Both devices 6/0.35 in one well on the middle node (R_on 6.9 kOhm tt, 20 kOhm ss_cold). |
| 9 | gt_ota | With the wider switch the settle-mode loop gain rose above 0 dB again near 15 to 18 MHz (least PM -132 deg). | The booster loop of each regulated cascode (cn -> booster -> cascode gate -> cn) has two integrating nodes, the booster output and cn with Cc on it: a lightly damped pole pair at ~15 MHz. | 400 fF (2 MiM units) on each booster output: booster unity gain ~3 MHz, still above the 0.7 MHz crossing; pm_settle 71 deg at tt, 58 deg at ss_cold. |
| 10 | gt_fs, gt_seq | Frozen-noise estimate at release 8.35 mVrms at OUT (tt), a hard release in effect. | The first gate ramp (a long-PMOS current into 1 pF, ~20 us in all) crossed the switch's turn-off at ~0.4 V/us: one e-fold of resistance every ~0.1 us, so the OTA's follower noise was frozen over its whole bandwidth. | gt_ramp: one ramp for the three switches, ~26 nA made from IBIAS into 4 pF (~6.5 mV/us, t_e 5 to 8 us, ~280 us in all); READY moved to the 32nd CLK32 edge. Estimate now 2.3 to 2.7 mVrms, 2.0 of it kT/C (still over its share: pending). |
| 11 | gt_pr | Every operating-point bench at ss_cold (and the thd bench at tt with reltol 1e-4) reached its op only through the transient fallback; with gmin raised to 1e-15 the op converged with MID at 0.43 V instead of 0.63 V. | The zero-bias pseudo-resistor (gate and well on its inner nodes) has no maximum resistance: ~1e16 Ohm at ss_cold, so femtoampere currents and gmin set its nodes; replacing it by a 100 Tohm resistor let the same deck converge. | Biased pseudo-resistor: gates from replicas at 10 pA made from IBIAS (gt_prb), wells on VREF/OUT: 1.9 to 3.4 Tohm over the corners; every op bench converges without the fallback. |
| 12 | gt_prb | R_PR at ff_hot 7.4 Tohm against 1.3 Tohm at tt (one gt_pr with its replicas, DC sweep). | The replica's drain junction (4 x 5.8 um^2, reverse biased by Vb) leaked about as much as the 10 pA replica current at 70 C, so the replica, and every element with it, ran at a lower Vsg. | Replicas drawn with four fingers (drain on 2 of 5 strips: 2.9 um^2 each): 3.4 Tohm at ff_hot. |
| 13 | gt_div | Power-down current 52 nA at ff_hot (analog blocks only). | The divider's series switch was a 2/0.15 pfet_01v8: 47 nA of short-channel off current at 1.98 V, 70 C. | 4/1 switch: 6.0 nA in all at ff_hot. |
| 14 | benches | The first settle-mode noise estimate added the two Cin's spectra in power. | VREF's noise (divider, follower) is common to both inputs and cancels in the differential charge that the release freezes; adding the sides counted it twice over. | The estimate takes the spectrum of (INP - ELP) - (INN - ELN) through a noiseless bench probe. |
| 15 | gt_ota layout | The first drawing was 203 um high, each row two to three times its height. | A row's track list took every strip and gate name as it came, so a net on several strips got a met2 track for each appearance. | One track per net in a row, in the order of first appearance: 138 um (127 um as now drawn). |
| 16 | gt_ota layout | DRC on the tap rings: KLayout 202 licon.2, 202 ct.2 and 212 ct.1_b; Magic 404 mcon.2 and 201 licon.2. | Rows in one well share a ring side; each ring spread its contacts evenly over its own length, so two rings of different widths put cuts on the shared side 0 to 0.5 um apart, some overlapping. | Ring contacts on a fixed 0.5 um grid of the cell, 0.3 um clear of the ring's corners: both rings draw the same cuts on a shared side. |
| 17 | gt_ota layout | LVS: 6 of 7 nfet_01v8_lvt, 12 of 14 pfet_01v8 and 24 of 26 nets in the layout; the a0 bench could not probe xdut.cs (net names are kept only on a match). | The layout followed the schematic from before XMK's gate was set by ib (XMKP, XMKPC, XMKD added) and o1 became a pin. | XMKD beside XMK on a shared vss strip, XMKP in the 2/8 rows (now five rows of seven), XMKPC in the cascode row, o1 labelled: 35 devices and 10 ports match. |
| 18 | gt_ota | Ripple on the VSS pin read 63 dB at tt and 47.6 dB at ff, 70 C, 1.62 V (psrr bench, both pins); the same as the common-mode rejection. | The pair's two drains sat at different voltages (the mirror's diode and the second stage's gate), so their output conductances differed; a common-mode input moves both drains' Vsd, and the difference is a differential current: 7e-4 V/V input-referred at tt, worse near the saturation edge at 1.62 V. | Cascodes on the pair whose gate follows the tail node (an lvt diode from cs), so the pair's Vsd holds; mirror and second stage lvt, so both cascode drains sit alike: >= 72 dB over corners and samples, extracted core. |
| 19 | gt_ota | With the first pair cascodes the common-mode figure at ss_cold was 66 dB, worse than without them at tt. | Their wells were on cs: by body effect the cascode sources followed the tail node at 0.18 V/V, so the cascodes' own unequal output conductances converted. | Each cascode in a well on its own source. |
| 20 | gt_ota | Function bench at ss_cold: gain -41.7 dB, OUT at the rail after the release; cs at VDD, both cascodes off. | The cascode gate's sink was mirrored from the NMOS mirror (d1): with no current in the mirror the sink was off, the gate rose to cs and the cascodes stayed off, a state with no current at all. | The sink is one PMOS unit from ib mirrored by an NMOS diode (XMKP, XMKPC, XMKD): it conducts whatever the OTA does. |
| 21 | gt_pr, benches | The common-mode and VSS readings of one circuit moved from 0.0002 to 0.3 V/V between gmin 1e-18 and 1e-15, or between the Sparse and KLU solvers. | In the kit's model a pfet_01v8 1/20 at Vds ~ 0 changes its drain capacitance by ~10 fF with the sign of Vds (+9.6 fF reversed, -0.7 fF forward; one device at tt), and the pseudo-resistor's Vds are microvolts, set by the solver's noise; antiparallel pairs do not help, the model being symmetric under the swap. The jump scales with channel charge, G L^2. | Elements of L = 4 (four a pseudo-resistor): the readings now move between 78 and 104 dB with gmin and solver; the least is what the review table quotes. |
| 22 | gt_pr | With 3 mV in series with the OTA input, OUT - VREF was 33 mV at ff_hot (offset gain 11) with eight elements, and MID 59 mV under RAW. | Each inner node of the INN side's half sat in the VREF well through two contacted p+ strips, and pfet_01v8's sidewall leaks ~1.5 pS/um at 70 C (lvt's ~0.3): the chain leaked to VREF along its length; the MID filter's wells were on VREF. | Four elements with uncontacted inner strips, the switch's gigaohm side on an inner strip, MID filter wells on RAW, and a replica current that rises with temperature (R_PR 0.60 Tohm at ff_hot): offset gain 3.2 at ff_hot, MID at RAW. Still above 1: pending (gj_rpr). |
| 23 | gt_pr | pfet_01v8_lvt elements: R_PR 0.9 Gohm at ff_hot. | At Vsg = 0 the lvt replica already passed more than its 2.5 pA sink at 70 C, so the gate bias fell to VREF and the elements conducted. | pfet_01v8 elements and replicas. |
| 24 | gt_pr | Two elements (1/8, one a half): THD -55 dB at ss_cold. | Across two elements the chain saturates well inside the 250 mV swing, and its bounded current is a larger share of Cf's. | Four elements, and R_PR highest at the cold end. |
| 25 | benches | Mismatch samples of the psrr and ac benches on the extracted core (one at tt, two at ss_cold) reached their operating point only by ngspice's transient fallback, or not at all; which sample failed changed with the options tried. | Newton started the OTA's high-gain loops (cascodes, boosters, the bootstrapped cascode gate) far from their solution; the start-up file that signoff gives ngspice (ngbehavior = hsa) changed which samples converged, so runs of the bare deck had hidden it. | Nodesets for the OTA's inner nodes near where they settle, and itl1 = 2000: the four failing samples converge. |
| 26 | benches | The first long wake-up run read OUT - VREF up to 95 mV at 4 ms (ff_hot samples), where the function bench reads at most 4.4 mV. | A 200 us time step cannot follow the release and its settling; the figure was the step's, not the circuit's. | The long run reports only the end state; the settle window stays with the function bench. |
| 27 | gt_ota layout | In the C-only extraction (Magic) the two inputs saw different wiring: inn 4.83 fF to vss against inp's 1.68 fF, inp 5.33 fF to x1 against inn's 0.25 fF to x2, 18.8 against 18.1 fF to cs. A common-mode input reaches both inputs through 20 pF, so each femtofarad of difference costs about -80 dB of common-mode and ground rejection. | Both pair rows put their tracks in one order (inn, inp, x1, x2), so inp lay beside x1 in both rows. The inn trunk ran beside the vss trunk, the inp trunk beside cs. The second row's vss, g5l and vc tracks crossed only the left pair trunks, and its cs track only the right ones. | The second pair row takes the first row's track order with the sides swapped, and the pair's tracks sit below the row's other tracks. The inn and inp trunks share one span, and cs has a trunk on each side between the input trunk and the rest. Every inn/inp pair (vss, own x, other x, cs, vc, g5) now agrees within 0.11 fF, and every x1/x2 pair within 0.16 fF; 8909 um^2. |
| 28 | model | The first fit put the output's knee at 245 mV at ff_hot, and the model's 100 Hz gain 0.47 dB under the transistors' (model_gain missed). | The knee was fitted to a 30 mVpp sine, driven past both limits. Clipped unevenly, the AC-coupled amplifier moved its own DC by 0.1 to 0.3 V, and a wide knee was the closest static fit. | The range comes from the 30 mVpp run's extremes. The knee comes from a run 1.1 times past the nearer limit, with a DC shift fitted alongside, and is held under a tenth of the range. gain_err_db is now 0.003 to 0.013 dB. |
| 29 | model | At ss_cold the supply-gain fit returned a pole in the right half-plane, so the fit stopped. | The fit was linear in (k0, khf/wp, 1/wp) over 100 Hz to 100 kHz, and the VDD reading has a notch near 300 kHz that one pole cannot follow. | The pole is searched on a log grid and, for each pole, the two gains are fitted by least squares. The model's supply rejection at 1 kHz is within 0.9 dB of the transistors' at every corner. |
| 30 | model | A step run gave an upper limit of +0.67 V at ff_hot, where a 100 Hz sine reaches +1.1 V undistorted. | With the input stepped for milliseconds, the loop stays open long enough for a junction between OUT and the input side to conduct. A sine at 100 Hz never holds OUT there that long. | The range is taken from the sine runs; the step run was dropped. |
| 31 | model | The first long noise record read 6.5 uVrms and 2 mV peak-to-peak, where the model's .noise reads 4.6 uVrms. | The noise file's source ended one sample before the transient did. The input then jumped, OUT clipped, and the band filter spread the step over the record. | The transient ends two samples before the file does, and the analysis skips the last 2 s: 4.39 to 4.58 uVrms, within 4% of the .noise figure. |
| 32 | benches (supply) | With gt_seq's gates from the flow in the supply bench, FS never fell: the gates' counter miscounted at tt and ff_hot. | With ngspice's default step control over 20 ns CLK32 edges, a flip-flop's internal loop settled within one time step, and the flop took the wrong state. Tighter tolerances only moved the error. | CLK32's edges are drawn in 0.25 ns points, which forces small steps at the edges alone. A run of the gates alone follows the reference count through READY at tt and ff_hot; the deck prints fs_fall_us (787 us, the 16th edge) and gives no active figure unless FS fell before 1.0 ms. |
| 33 | gt_fs | With one channel held at the upper rail by a 20 mV step, VREF rose from 0.694 to 0.950 V at tt (review X1); the overload bench read 260 mV of VREF shift at tt with that clamp (before the output limiter of 35). | The b-side device MB has its diffusion on OUT in the middle well, and the clamp (nfet_01v8 0.42/0.15, gate on the ramp, fully on once open) tied that well hard to VREF. A railed OUT pushed MB's junction and channel current through the clamp into VREF, and the output stage's 3 uA overpowers gt_buf's 0.5 uA tail. | The clamp is an nfet_01v8 0.42/4 whose gate kc comes from gt_prb, a replica diode at 1 nA on VREF, so it carries at most ~1 nA into VREF: 0.13 to 0.25 mV over the corners (row ref_overload, 1 mV). Fault clamp_on_ramp put the old clamp back: 1.6 to 89 mV (retired once the clamps returned to the restore follower, 48). |
| 34 | gt_fs | With the 1 nA clamp alone, a 20 mV step held OUT1 at the rail for only 0.03 ms at ff_hot, and afterwards OUT1 sat at the lower rail for about 1.5 s. | MB is an lvt 6/0.35. At 70 C, with OUT at VDD and its gate at VDD, it passes ~1.7 uA into the middle node. With the clamp limited, the node rose to ~1.8 V, within 0.2 V of MA's gate, and MA leaked ~10 nA into INN. | See 35: an output limiter in each channel (XLIM, gt_chan). |
| 35 | gt_fs, gt_chan | Shunts from the middle node to VSS, each tried against MB's leakage: a pfet_01v8 2/1 left the node at 1.7 V at ff_hot (MA leaked 1.5 nA); an lvt 2/4 gated on VREF kicked VREF by 0.84 mV as it turned on; the same gated on RAW cut the VSS rejection at 1 kHz from 103.8 to 79.7 dB at tt. A pfet 0.42/0.15 on VREF passed every row, but once it joined the node through MG (36), channel 1 stayed at the lower rail for over a second after a 10 ms overload at tt, ff_hot and ff_hot_low (recovery_long). | A shunt that leaks under 0.5 nA about c cannot sink microamperes with the node far enough under MA's gate, and a shunt behind MG loses its drive to MG's body effect. pfet_01v8's threshold at L = 1 is ~0.9 V. The lvt's channel charge came from its gate, VREF or RAW, and RAW carries the supply's ripple. | Stop the leakage at its source: an output limiter in each channel, lvt 1/1 from OUT to VSS with its gate on the OTA's bias line, keeps a railed OUT ~0.45 V under VDD, where MB is off. Channel 1 recovers in 0.1 ms at every corner (14 ms after the negative step at ff_hot_low), and the shunt is gone. It costs THD at ff_hot_low, -62.5 to -58.3 dB (the limiter's knee is 0.51 V above VREF at 1.62 V). A half-width limiter gave -60.0 dB but let OUT rise far enough for MB to leak again: 271 ms at ff_hot. |
| 36 | gt_fs | With the 1 nA clamp always on, the settle error over the tt samples widened from 3.0 mV (the clamp on the ramp) to 9.25 mV (channel 2 of sample 2), 6.5 mV of it at the release. An lvt gate between the node and the clamp (MG, 2/0.5) brought the tt samples to 2.8 mV, but an ff_hot_low sample read 15.7 mV. | While the switches are closed, the INN switch's middle node sits at VREF + the OTA's offset, with INN and OUT. The always-on clamp pulled it towards VREF, and during the turn-off that current flowed through MA into INN. With no mismatch the two sides cancel; with mismatch they do not. The lvt MG turned on at ~0.45 V above c, while MA was still letting go. | MG is an nfet_01v8 1/0.15 on the ramp: it joins the clamp only ~0.6 V above c, after MA and MB are off. |
| 37 | benches (noise) | The frozen-noise estimate read 2.15 to 2.55 mVrms, over the project row's 2.0. | It added kT/Cin for each switch at the gain of 100. That holds only if the non-inverting side freezes after the inverting side has let go. Both sides open on one ramp, so each switch leaves about kT/Cf at OUT (review W1). | .noise at OUT in run mode with each switch as a resistor, at rn = rp and at ratios of 3 and 10 each way (the kit's 3-sigma ratio is at most 2): 0.84 to 1.05 mVrms. |
| 38 | benches (wake_long) | The long wake-up run's first second proved nothing: with the step capped at 20 us, OUT ended the gate ramp about 100 mV below VREF at tt (review W2). | A step that spans a switch's turn-off leaves the wrong charge on the gigaohm node, which then decays only through R_PR Cf. | Breakpoints every 5 us to 1.5 ms from a pulse source in a loop of its own, then coarse steps. The deck voids itself if a step before 1.5 ms exceeds 5 us: OUT - VREF after the ramp is -3.5 uV at tt. |
| 39 | comparison variant | A Miller copy with Cc alone read pm_settle 32.4 deg (25 units) and 33.1 deg (50 units) at tt. | Consistent with the right-half-plane zero gm6/Cc, which falls with Cc as the unity crossing does and so stays a fixed gm6/gm1 above it (inferred from the two runs, not analysed apart). | A nulling resistor in series with Cc, res_high_po 0.35/39 (~39 kOhm), moves the zero into the left half plane: 66.2 deg (make miller-compare). |
| 40 | gt_ovr | The window comparator's first netlist drew no bias current (its block bench, tt): the ib node sat at VDD. | The bias diode was on an inner node, not on the ib pin. | The diode sits on ib. |
| 41 | benches (ovr, boost) | The ovr bench's supply current alternated -200 to +400 nA from one 2 us step to the next; the boost bench's logic nodes rang above VDD after each end of a fade, with ~100 nA of false supply current. | The trapezoidal rule rings on a stiff node: 14 kOhm into 20 pF against ~50 fF on rr, and switched logic nodes at 20 us steps. | `method=gear` in both decks. |
| 42 | gt_ovr | The first window comparator took 10.5 us to flag OUT 50 mV past an edge and tripped 8.8 mV late on a slow sweep. | An 8/2 second-stage gate on a node that swings 0.9 V, charged by ~2.4 nA. | A small second-stage device and two-unit tails: 2.8 us. |
| 43 | gt_ovr | A comparator flip moved VREF by 1.4 mV (block bench). A latching load (ratio 1.1) still swung its node to VDD, with 43 to 52 mV of hysteresis and 27 us of response; cascodes gated on RAW kicked RAW, and the pair's other gate with it, by 1.7 mV. | The main path for slow crossings was the second stages' sinks, which shared the tails' gate line. | A bias line of its own for the second stages, the (raw, vref) pairs cascoded on a held gate, clamp diodes between the load nodes. A 1 us step of OUT still kicks VREF by 0.1 to 0.2 mV through the taps; 1 pF on each tap takes part of it. |
| 44 | gt_ovr | Power-down current 21 nA at ff_hot from one cell. | The output inverter's pfet 0.84/0.15 passes ~20 nA off at 70 C. | L = 0.5 on every logic device of the cell: 0.74 nA. |
| 45 | gt_ovr | The lower edge took 16 to 18 us to respond. | The folding mirrors' 8/4 gates charge from 0 V at a trip. | 4/2 mirrors: 6 to 10 us. |
| 46 | gt_ovr | The restore follower's loop had 27.6 deg of phase margin with its switch open. | With no load its output node had no dominant pole. | 400 fF on rr: 51.9 deg open, 89 deg closed onto INP. |
| 47 | gt_ovr | With the restore follower running only while READY was low, VREF moved -12.3 mV and OUT2 - VREF +12.2 mV at each READY rise, and +3.8 mV at each restore's start (restore bench, tt). | The class-AB follower's input device has its gate on VREF and its source on a node that follows the output: turning the follower on or off, and the output's jump, swung that source by hundreds of mV, and the gate capacitance carried the charge into VREF. | The follower runs whenever PD = 0 (117 nA a channel with the comparators), and every gate in gt_ovr that reads VREF reads vrf, VREF through 2.4 MOhm into 4 pF: the kick at a +300 mV restore fell from 4.3 to 0.6 mV. |
| 48 | gt_chan, gt_ramp | With the follower always on, VREF still dipped 1.3 to 1.5 mV as a restore closed the switches (tt). A slower close (a 78 nA pull-down on the channel's ramp, ~80 us) cut that to 0.4 mV, but in the 40 ms restore run one restore moved VREF by 3.2 mV and left OUT2 - VREF 0.8 mV off. | The falling ramp pulls the switches' middle nodes down through the devices' overlap while MG is still on; the clamp MC, whose source VREF then is, supplied ~5 fC (charge per terminal: 5.3 fC into INP's switch). The slow close passed the INN switch slowly through resistances where the settle-mode loop has little margin: OUT1 swung from one rail to the other. | The fast close kept; both switches of a channel clamp their middle node to rr, the restore follower's output, so the close's charge and a railed OUT's junction current go into the follower. |
| 49 | gt_seq flow | The first flow run of the new sequencer stopped at sign-off timing: "unannotated nets at slow". | The clock tree builder added a dummy load whose output net has no wire. | `-dont_use_dummy_load` in the flow's CTS arguments. |
| 50 | benches (seq_cosim_check) | The cosim check's second transient lost the co-simulator ("mismatched XSPICE/co-simulator input counts: 5/0"). | d_cosim's Icarus runs once per ngspice process. | One transient holds the FR = 0 wake, the FR = 1 wake and a restore. |
| 51 | Makefile | The sequencer's counts read from the RTL did not reach the cosim deck. | Environment variables read in ngspice's `let` were lowercased and not found. | The counts pass as `ngspice -D n_bst=...`. |
| 52 | gt_bst | The first boost drove a third gt_pr (pfet_01v8 1/4): at ss_cold its INN half's gate had to sit below VSS (tau ~5 ms instead of 0.2 to 1.5); the OUT half's gate clamped near 0 V when OUT swung below VREF, and the fade left ~100 mV at two of four phases of a 100 Hz input, every corner; the end of the fade tied the gates to VREF and OUT through switches, 4 to 8 fC into VREF (2.4 to 3.4 mV) and -2.6 to -3.1 mV at OUT. | A pfet_01v8 1/4 passes the boost's ~40 pA a device only at Vsg 0.61 V (tt) to 0.68 V (ss_cold). | A boost element of pfet_01v8_lvt devices (gt_prx) whose gates go to VDD once the fade is done; see 58. |
| 53 | gt_bias, gt_bst | "could not find a valid modelname" for nfet and pfet 0.42/32 and longer. | The kit's bins stop at L = 20 um. | Stacks of 0.42/16 devices. |
| 54 | gt_bst | The first end-of-fade detector ended the fade 5 ms after BST fell, with the boost element still at 12 times the main element's conductance. | Its comparator was sized backwards (fewer sink units trip earlier). | 16 sink units: the fade ends with the element at 0.08 to 0.12 of the main. |
| 55 | gt_bst | A slowly rising detector output drew 0.6 to 7 uA of crossover current for about 1 ms. | A slow edge into a CMOS gate. | A one-unit pull-up and a feedback device that makes the edge snap once BST is low. |
| 56 | benches (boost) | g_off_ratio read 1.7% at tt; an earlier version also read a well diode's current. | The probe's INN-side junction, forward-biased by 10 mV, was in the reading. | Each probe reads where it meets its own copy of OUT, the OUT-side wells on separate copies. |
| 57 | benches (boost) | The frozen offset's fit was off by -100 mV. | The fit regressed on vin, which carries the held step. | Fit on a sine and cosine basis. |
| 58 | gt_bst, gt_prx | With the lvt element and a 4.6 ms fade the offset left after a fade with 6 mVpp at 100 Hz present was 103 to 154 mV, phase by phase (boost bench, tt, ff_hot, ff_hot_low); at ff_hot the fade stalled at ~140 times the main element's conductance and ended hard; each turn-on kicked VREF by 6.9 to 9.4 mV. | A pseudo-resistor passes at most ~N Vt G: at R_boost Cf of 0.2 to 1.5 ms that is tens of pA, while Cf needs ~38 pA to follow 300 mV at 100 Hz, so the element slew-limits where the fade should let the signal go. The lvt device passes ~170 pA at Vsg = 0 at ff_hot, so a gate at its reference is not off. The turn-on's gate swing coupled through the element's gate-to-well capacitance into its well on VREF. | The kick: the INN half's well and the INN half's reference on rr, and gt_bst's bias steered into a like diode instead of cut (see 59). The frozen offset: not fixed; restore_false and restore_live pending (review Y4). |
| 59 | gt_bst | In the 40 ms restore run channel 2's OUT2 - VREF jumped by -2.6 mV, and stayed 0.11 mV off, 26 ms after its wake's boost fell, long after READY. | The fade (4.6 ms, ended at ~1/20 of its start) ran 26 ms, past the 128 edges gt_seq counts before READY, and its end tied the gates to VDD. | Cx from 14 to 2 units: the fade (~0.7 ms) ends before READY; restore_ref 0.33 mV at tt. |
| 60 | benches (supply) | The supply bench run to READY with the boosts (7.2 ms) had not finished after 19 minutes at tt. | The gate netlist with 0.25 ns clock edges costs ~20 ms of CPU a time point. | The bench stops at 1.2 ms as before and takes the active figure during the wake's boost, which adds the boosts' own current to the amplifying state's. |
| 61 | gt_prx | With the boost element held hard off (its gates at VDD), every operating-point bench at ss_cold reached its op only by ngspice's transient fallback, at a false point (VREF 0.13 V, gain -67 dB; ac bench in CI). The op converged with the element taken out, and with its gates at its references (Vsg = 0), but not with the window comparators or the boost's driver taken out. | An lvt element off enough for ff_hot (its gates ~1 V above its ends) leaves its inner nodes held by nothing but femtoampere junctions at 0 C. | The boost is out of the macro (gt_bst, gt_prx and their bench removed); gt_seq keeps BSTn. Y4 stays open. |
