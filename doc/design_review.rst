Gull-Tail review table
======================

Every case raised in the design reviews of Gull-Tail: the review of the plan (R1 to R11), its
second reading (S1, S2), the review of the first whole circuit (V1 to V10), the review of the drawn
core, the model and the sequencer (W1 to W3), the review of the two-channel change (X1 to X3) and
the review of the two-channel macro and the plan for fast restore and channel 2 off (Y1 to Y8),
with its severity,
the fix as built (or the reason for none), the test or run that shows it, and the result. Unless a
line says otherwise, a result comes from ``signoff run signoff/gulltail.toml`` (CI) on four
corners (tt; ss_cold: ss, 0 C, 1.62 V; ff_hot: ff, 70 C, 1.98 V; ff_hot_low: ff, 70 C, 1.62 V) with
10 mismatch samples at tt where the row asks for them, and names whether it is schematic or
extracted. Every result is of the two-channel macro, the worse channel's figure, unless a line
says it comes from the one-channel circuit before the change. The README lists each run's date and the extracted rows. Severity: *high* (a binding
row fails or the circuit does not work), *medium* (a row's margin or a stated budget),
*low* (documents, benches).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 30 30

   * - Case
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - R1
     - Settle-mode stability: with the switches closed the OTA is a follower driving Cin through
       the switch and 10 kOhm; an unboosted compensation cascode gives 16 to 40 deg.
     - high
     - Regulated cascodes (lvt boosters), 0.4 pF MOS gate on each booster output; 6 um T-switch.
     - loop bench, pm_settle, every corner
     - 54.5 (ss_cold) to 68.9 deg (>= 45), gain margin >= 15.8 dB; each channel's loop
       injected alone; extracted OTA core.
   * - R2
     - Reference ripple reaches the ADC through OUT - VREF.
     - high
     - MID filter (gt_pr, gt_fs, 10 pF) before the follower; readings of OUT - VREF.
     - psrr bench, OUT and OUT - VREF on both pins
     - VDD readings 110.2 to 111.9 dB at 1 kHz (nominal corners), >= 103.9 dB over the samples
       at tt, ss_cold and ff_hot_low; the worst reading is the VSS one (V1).
   * - R3
     - An NMOS-input reference follower has no room for its tail at VREF = 0.63 V.
     - high
     - PMOS-input (lvt) five-transistor follower, PMOS tail.
     - loop bench: saturation margins of gt_buf, pm_ref
     - ss_cold margins 0.44 / 0.44 / 0.58 V (the least over corners 0.13 V, the output-side pair
       device at ff_hot_low); pm_ref >= 91.5 deg with both channels' INP networks on VREF in the
       fast-settle mode.
   * - R4
     - A switch body diode across Cf is forward-biased by the output swing.
     - high
     - T-switch, both devices in one well on the middle node, clamped to VREF while open.
     - thd bench, every corner
     - -58.3 (ff_hot_low) to -64.7 dB (tt); both channels driven; extracted OTA core. The
       output limiter (X1) costs 4 dB at ff_hot_low.
   * - R5
     - Junction leakage times the pseudo-resistance pulls the inputs off VREF.
     - high
     - No n+ or well junction on INP/INN; every junction on them sits near 0 V; junction areas on
       every device; wells of the pseudo-resistors on driven nodes.
     - ac bench, vin_err_mv (op, gmin 1e-18)
     - <= 0.016 mV at the corners; <= 1.92 mV over the tt samples (the OTA's offset).
   * - R6
     - Power-up with PD low leaves gt_seq's flops at random.
     - medium
     - PD = 1 during the supply ramp is a stated requirement (datasheet, pins and integration
       notes); the reset test starts every flop at X and at random values (fixed seed), with
       CLK32 running and stopped, and asserts PD.
     - seq bench (benches/seq.sh, rtl/tb_gt_seq_reset.sv), row seq_reset; fault seq_release15
       for the logic bench
     - unknown_outputs 0 and failures 0 over 581,083 checks (Icarus, RTL); the release on the
       15th edge is caught (22,422 failures).
   * - R7
     - Initial conditions that hide failures.
     - high
     - .nodeset, gmin 1e-18, and a post that fails on ngspice's transient fallback; the function
       bench starts from power-down.
     - op_fallbacks in every op bench; function bench input errors before release
     - op_fallbacks = 0 in every op bench; input errors < 1e-6 mV. The OTA's zero-current state
       was found by the function bench (doc/failures.md, 20). The function bench's own start in
       power-down (every block off) is found by ngspice's transient op at ss_cold and in two tt
       samples; signoff notes it, and the bench holds PD for 100 us before the wake-up it
       measures.
   * - R8
     - THD where the pseudo-resistor is lowest.
     - medium
     - Bounded pseudo-resistor, mirrored about its middle; R_PR set by a replica.
     - thd bench; prres bench
     - THD <= -58.3 dB; R_PR 0.60 to 0.85 Tohm, R_PR Cf <= 0.17 s.
   * - R9
     - NMOS mirror flicker.
     - medium
     - Mirror of nfet_01v8_lvt 24/8 (lower flicker coefficient and Vgs), pair 4 x 25/2 a side.
     - noise bench, contributions by device
     - 4.69 to 4.98 uVrms in all; mirror 2.0 uV a device, pair 0.65 uV a finger group (tt,
       channel 1; extracted device names).
   * - R10
     - CI time.
     - low
     - Short decks; faults aimed at short benches (the logic fault at the seq bench, the model
       fault at the model bench); long records (model THD sweep, wake-up with a live input,
       noise record, long wake-up, corners with mismatch) are make targets outside CI.
     - ``.ci/run`` in a fresh clone, empty HOME
     - 54 min 30 s on 8 cores with fast restore (the three restore benches, 40 to 60 ms of the
       whole macro with gt_seq acting at four corners, and the supply bench with the gate netlist
       take most of it), over the 30 minute aim: pending (ci_time). Before fast restore: 15 min
       26 s.
   * - R11
     - Noise frozen at release.
     - medium
     - Gate ramp from IBIAS (~280 us), one ramp for both sides of each channel; a .noise
       estimate with the switches as resistors (W1).
     - noise bench, frozen_out_mvrms (estimate)
     - 0.84 (ss_cold) to 1.05 mVrms (ff_hot) at OUT, an estimate (W1); row frozen_noise met.
   * - S1
     - The OTA's own noise frozen over its full bandwidth was left out of the settle budget.
     - medium
     - Soft release, READY after the ramp, estimate filtered by the release.
     - noise bench
     - As R11.
   * - S2
     - A wake-up with a live signal has no bounded recovery: the zero-bias pseudo-resistor has
       no maximum.
     - high
     - Biased pseudo-resistor with a replica: R_PR Cf <= 0.17 s (pr_tau).
     - prres bench; ``make model-long`` (the model fitted at each corner, a wake-up with the
       5 mVpp 100 Hz input present, released at eight phases of it)
     - pr_tau 0.12 to 0.17 s (<= 1). With the input present, OUT's offset from VREF is within
       10 mV 0.34 s (ff_hot) to 0.62 s (ss_cold) after the release; OUT - VREF stays within
       -0.494 to +0.493 V, inside the output's range at every corner (at ff_hot_low +0.477 V
       against the range's +0.507 V, set by the output limiter). Model, fitted from channel 1 of
       the two-channel macro (extracted OTA core, schematic blocks), each release with the step
       capped at 5 us.
   * - V1
     - The VSS reading is the common-mode rejection in disguise: 63 dB at tt, 47.6 dB at ff, 70 C,
       1.62 V, set by the OTA's own common-mode conversion.
     - high
     - Cause: the pair's two drains sat at different voltages (the diode side and the second
       stage's gate), so their output conductances differed, and common mode moved both drains'
       Vsd: a differential current. Fix: lvt cascodes on the pair (wells on their sources) whose
       gate follows the tail node through an lvt diode, so the pair's Vsd holds under common mode;
       the mirror and second stage made lvt so that both cascode drains sit alike.
     - psrr bench (both pins, four readings), cmrr_50 (project row), 10 samples; the same bench
       with gmin 1e-15 and with the KLU solver (once, outside CI)
     - Worst of four readings (extracted OTA core), each channel: 90.5 to 109.9 dB at the
       nominal corners; >= 80.0 dB over the tt samples, 81.2 over the ss_cold and 74.3 over the
       ff_hot_low samples; cmrr_50 >= 74.3 dB. Earlier (one-channel circuit): before the inputs
       were routed as mirror images in the layout, ff_hot read 69.8 dB (doc/failures.md, 27). On
       the schematic the VSS and common-mode readings moved between 78 and 104 dB with gmin and
       solver (the kit's charge model of the pseudo-resistor elements near Vds = 0,
       doc/failures.md, 21). The VDD readings hold within 1 dB. The Miller comparison is W3.
   * - V2
     - Offset multiplied by the input-side junctions: G_j R_PR ~ 16 at 70 C; with 3 mV in series,
       OUT 130 mV off VREF, gain_low and THD fail.
     - high
     - Four attempts, each recorded (3 mV in series with the OTA input at ff_hot, a scratch
       copy): (1) eight short elements: G_j R_PR ~ 10; (2) two elements, one a half: ~1.8, but
       THD -55 dB at ss_cold; (3) four 1/4 elements with uncontacted inner strips, the switch's
       gigaohm side on an inner strip, MID filter wells on RAW: ~5; (4) as (3) with a replica
       current that rises with temperature (R_PR 0.60 Tohm at ff_hot, 0.85 at ss_cold): 2.2,
       THD -57.4 dB with the 3 mV. Below 1 needs a smaller R_PR at 70 C than THD allows with
       these junctions: listed (gj_rpr).
     - ac bench out_offset (project row, 10 samples); 3 mV in series with the OTA input at ff_hot
       (scratch copy, once); wake_long (3 s from the wake-up at ff_hot, 10 samples, outside CI)
     - out_offset <= 1.97 mV at tt samples, <= 1.96 at ss_cold and 1.5 to 6.25 mV at ff_hot_low
       samples (<= 20); MID - RAW < 0.1 mV. 3 mV in series with each OTA's input (scratch copy,
       once): OUT - VREF 9.6 mV at ff_hot, THD -61.2 dB (the one-channel circuit: 9.7 mV,
       -57.4 dB). wake_long (two channels, extracted OTA core,
       step capped through the release) ends within 0.04 mV of the operating point in all 20
       channels of the 10 samples; the worst channel -6.11 mV at the operating point and after
       3 s.
   * - V3
     - The operating-point check watches only the virtual ground.
     - medium
     - out_offset_mv (the larger of abs(OUT - VREF) and abs(MID - RAW)) printed beside vin_err_mv, a project row.
     - ac bench
     - As V2.
   * - V4
     - gain_low margin 0.13 dB, A0 74.5 dB.
     - high
     - Cascoded pair (A0 far above 80 dB), pair 25/2 (gm1 up, input capacitance down).
     - ac bench, 10 samples at tt, and at ss_cold and ff_hot_low once; gt_ota a0 row
     - gain_low >= 39.75 dB (corners), >= 39.76 (tt samples), >= 39.71 (ss_cold samples), >= 39.78
       (ff_hot_low samples); gain_high <= 40.05 dB; a0 101.3 to 105.8 dB (extracted core). The
       crossings are in the datasheet.
   * - V5
     - THD margin 1.5 dB at ff, 70 C, 1.62 V.
     - medium
     - Cascoded, balanced first stage; bounded pseudo-resistor.
     - thd bench at four corners; with 3 mV in series at ff_hot (once)
     - -58.3 dB at ff_hot_low (the output limiter's knee is 0.51 V above VREF at 1.62 V; 4.3 dB of
       margin); -61.2 dB at ff_hot with 3 mV in series with each OTA's input (scratch copy, once).
   * - V6
     - The booster loops have no margin of their own on any bench.
     - medium
     - Booster input brought out (cnb), joined to cn at the channel; Middlebrook injection there.
     - loop bench, pm_boost (project row), run and settle mode
     - 83.1 to 87.2 deg, gain margin >= 11.6 dB, each channel's booster.
   * - V7
     - Noise 8.49 uVrms, 1.5 dB of margin, all flicker of the mirror.
     - medium
     - lvt mirror, larger pair area.
     - noise bench, contributions
     - 4.69 to 4.98 uVrms (target 7).
   * - V8
     - The frozen_noise row lies under the kT/C floor.
     - medium
     - No release found that freezes less than kT/C of the two inputs: three attempts (20 us
       ramp 8.35 mVrms; 280 us ramp 2.34 to 2.70; this circuit 2.15 to 2.55). Stays listed; the
       datasheet gives the estimated chance of a wake-up outside 10 mV.
     - noise bench; function bench samples
     - Withdrawn by W1: the floor it assumed (kT/Cin at the gain of 100) holds only if the
       inverting side lets go first. frozen_noise is met (R11).
   * - V9
     - The harness's reference mirror ran in triode, and its supply stayed quiet.
     - low
     - Cascode bias diode 1/4; the reference rides on VDD in the psrr bench.
     - op of the harness; psrr bench VDD reading
     - XP1, XP2: Vds 0.17 to 0.19 V against Vdsat 0.09 to 0.10 V (tt, ss_cold, ff_hot_low); the VDD reading includes the reference.
   * - V10
     - Documents: one folder, review table, file headers.
     - low
     - doc/ with this table, the datasheet and the failures; design files open with a title.
     - reading
     - Done.
   * - W1
     - The frozen-noise estimate assumed kT/Cin at the gain of 100 for each switch; both sides open
       on one ramp, so each switch leaves about kT/Cf at OUT and the row is reachable.
     - medium
     - The estimator is .noise in run mode with each switch as a resistor (rn across INN-OUT, rp
       across INP-VREF), 1 mHz to 100 MHz, every source counted, at rn = rp and at ratios of 3 and
       10 each way; the kit's 3-sigma ratio of two switches in their turn-off region is at most 2
       (dc sweeps of 200 pairs on the kit's tt mismatch models at 0, 27 and 70 C, once, outside
       CI).
     - noise bench, frozen_out_mvrms (estimate), both channels
     - 0.84 (ss_cold) to 1.05 mVrms (ff_hot), the worst at rn = 10 rp; each resistor's own share
       0.13 to 0.16 mVrms (kT/Cf). Row frozen_noise met and off the pending list; extracted OTA
       core.
   * - W2
     - A coarse time step through the release leaves a false output (OUT 665 mV under VREF after
       the ramp with a 20 us cap).
     - medium
     - Every long run caps the step at 5 us until the ramp has ended: wake_long by breakpoints
       from a pulse source in its own loop to 1.5 ms (the deck voids itself if a step exceeds
       5 us there); the overload bench at 5 us throughout; recovery_long by breakpoints through
       the release and the first step and again around the second; the model's long wake-up
       run by breakpoints every 5 us until the last release's ramp has ended.
     - wake_long (``make wake-long``, ff_hot, outside CI); a 2 ms copy of its deck at tt with
       the cap at 20 us and at 5 us (once)
     - wake_long at ff_hot, 10 samples, both channels: largest step before 1.5 ms 2.6 us; OUT - VREF
       1.5 ms after the enable -3.25 to +1.90 mV (the operating point's offsets); at 3 s within
       0.04 mV of the operating point in all 20 channels. The 2 ms copy at tt: OUT - VREF after
       the ramp -101 mV with the cap at 20 us, -3.5 uV at 5 us. The model's wake-up with a live
       input (make model-long) runs with the same cap through each release.
   * - W3
     - The technique's benefit is not shown: no Miller circuit of equal phase margin beside the
       product.
     - low
     - tests/cases/miller_tuned.patch: Cc (25 units, 5 pF) to o1 through Rz, res_high_po 0.35/39
       (~39 kOhm), tuned to the product's pm_settle at tt; benches/compare_miller.sh.
     - ``make miller-compare`` (outside CI): loop and psrr, four corners, no mismatch samples
     - pm_settle 65.9 (indirect) and 66.1 deg (Miller) at tt. Supply to output at 100 kHz,
       indirect better at every corner: VSS by 2.5 to 6.9 dB, VDD by 0.8 to 7.4 dB (the most at
       ff_hot_low). At 1 kHz the VSS readings agree within 0.1 dB, VDD within 0.4 dB except
       ff_hot_low (indirect 4.9 dB better). The margins match at tt only (Miller 59 to 62 deg over
       the corners, indirect 54.5 to 69). Extracted OTA core; datasheet.
   * - X1
     - A railed channel drags the shared reference: the switch's b-side diffusion on OUT sits in
       the middle well, which the clamp tied hard to VREF (VREF 0.694 to 0.950 V at tt).
     - high
     - The clamp (nfet 0.42/4, gate kc from a 1 nA replica on VREF) carries at most ~1 nA into
       VREF and joins the middle node through MG (on the ramp) only after the switch has let go;
       an output limiter in each channel (lvt 1/1, gate on the OTA's bias line) keeps a railed OUT
       ~0.45 V under VDD, so the b-side device stays off (doc/failures.md, 33 to 36). Since fast
       restore, a channel's clamps return to its restore follower (rrn), not to VREF: the
       fault clamp_on_ramp (the hard clamp on the ramp) no longer reaches VREF and was retired;
       fault restore_on_vref guards the path that now matters (Y2).
     - overload bench, row ref_overload (project), every corner; recovery_long
       (``make recovery-long``, outside CI, before fast restore)
     - VREF moves 0.13 (ss_cold) to 0.25 mV (ff_hot) with channel 1 held at either rail for 10 ms
       (<= 1); channel 2's OUT2 - VREF moves 0.13 to 0.30 mV. The fault reads 1.6 to 89 mV. A
       1.2 V lead-on step on ELP1 moves VREF by 342 to 481 mV for about 0.1 ms (through the
       VREF-well junctions of the INP pseudo-resistor, a printed figure); channel 2 is back within
       1 mV in 0.25 to 0.26 ms. Channel 1's own recovery from a 10 ms overload (recovery_long,
       outside CI): OUT1 is back within 10 mV of VREF
       0.1 ms after the step's end (the record's resolution) at every corner, 13.7 ms after the
       negative step at ff_hot_low. Extracted OTA core.
   * - X2
     - The active-current margin is thin: 18.2 uA for two channels against 20.
     - medium
     - The divider's string at a quarter of its current (7.2 MOhm, 0.25 uA) behind the MID filter;
       the supply bench prints each block's current (a metered copy of the top level,
       benches/metered.py).
     - supply bench, i_active, tt; per-block currents
     - 17.49 uA at tt (target 18): each channel 7.56, follower 0.92, IBIAS 1.00, divider 0.25,
       ramp 0.10, gate biases 0.09, gt_seq's gates 0.01. Power-down 27.4 nA at ff_hot (gates
       19.5, each channel 2.0, bias 2.0, follower 2.0). Extracted OTA core.
   * - X3
     - Rejected: the n-well diode's name.
     - low
     - No change: the kit's combined diode models define
       sky130_fd_pr__model__parasitic__diode_pd2nw as a subcircuit, and every deck loads it.
     - every bench (the diodes are in gt_pr, gt_prb and gt_fs)
     - No change.
   * - Y1
     - A held electrode step kills the channel for seconds: with OUT at the limiter the loop is
       open, INP returns through R_PR (Cin + Cg), ~14 s, and INN's bounded element passes
       picoamperes (review runs: 3.2 to 7.9 s and longer, +-50 and +300 mV on ELP1).
     - high
     - Fast restore (FR = 1): gt_ovr's window comparator on each OUT (VREF +- 4/18 VDD); gt_seq
       synchronises OVR and, on two successive CLK32 edges outside the window, holds RSn for 8
       edges: channel n's two switches close (INN to OUT, INP to rrn, the restore follower's
       copy of VREF), then release on the channel's own ramp; BSTn and a count follow before
       READYn. FR = 0 keeps the wake as before and never restores.
     - restore bench, row restore_ms (project), every corner: steps of +50, -50 and +300 mV held
       on ELP1 in one run, whole macro with gt_seq acting
     - 0.157 (ff_hot_low) to 0.177 ms (ss_cold) (<= 2), one restore a step; channel 2 never
       restores and its READY never falls. Extracted OTA core.
   * - Y2
     - A restore onto VREF moves VREF: INP gives back (Cin + Cg) times its excursion (6 pC for
       300 mV), and gt_buf's ~150 kOhm turns it into millivolts on both channels.
     - high
     - INP's switch returns INP to rrn, driven by a class-AB follower in gt_ovr whose inputs read
       vrf, VREF through 2.4 MOhm into 4 pF; the follower runs whenever PD = 0 (switched by
       READY it kicked VREF by 12 mV at each turn-off: doc/failures.md, 47); both switches of a
       channel clamp their middle node to rrn, not VREF (the close's edge took 5 fC from VREF:
       48). Fault restore_on_vref returns INP's switch to VREF.
     - restore bench, row restore_ref (project), every corner; ovr bench, row rr_offset (10
       samples at tt); loop bench, row pm_rr; fault restore_on_vref
     - VREF and OUT2 - VREF move by 0.25 (ss_cold) to 0.72 mV (ff_hot) (<= 1) through three
       restores of channel 1, the largest at the +300 mV step's close. The follower sits at most
       2.40 mV from VREF over the tt samples (<= 5), settles INP within 10 mV in 71 to 83 us, and
       has 57.7 to 61.3 deg of phase margin (switch open and closed, both channels). The fault
       reads 246 to 249 mV. Extracted OTA core; the follower's own rows on its schematic block
       bench (ovr).
   * - Y3
     - The sequencer's flops against the power-down row: ~23 flops counted naively, up to 133 nA
       by the kit's Liberty leakage.
     - medium
     - One shared counter; the count's two top bits are the synchronisers of a channel out of
       READY; 16 flops (11 dfrtp_1, 5 dfstp_1) and the kit's clock gate dlclkp_1 on PD.
     - supply bench, row i_powerdown (gates as the flow's netlist, CLK32 running); seq bench;
       flow bench
     - The gates draw 12.4 nA at ff_hot in power-down with CLK32 running (supply bench; the macro
       21.8 nA, <= 100) and 13.1 nA in a run of the gates alone (outside CI); the Liberty sums
       724 nA for all cells at ff, 100 C (302 for the flops), 30 C hotter than the row. Channel
       2's power-down (PD2) needs a 17th flop: pending (pd2_wake).
   * - Y4
     - A release with a signal present freezes the input's value and re-triggers the restore in
       a chain.
     - high
     - Not fixed. A boost after each release (an element across INN-OUT driven for BSTn's 64
       edges, then fading before READY) was built three times and taken out: a third gt_pr (its
       gates had to go below VSS at ss_cold; the fade left ~100 mV); an lvt element (gt_prx)
       with a 4.6 ms fade (103 to 154 mV left, the fade 26 ms long, past READY); the same with
       the fade inside the count (restore_false 3 at tt). Cause, by analysis and the runs: a
       pseudo-resistor passes at most ~N Vt G, while Cf needs Cf A omega ~38 pA to follow 300 mV
       at 100 Hz, so the element slew-limits through the very part of the fade where the signal
       freezes; a linear element of gigaohms is what would meet the rows. Held hard off (gates
       at VDD), the lvt element also left the operating point unsolvable at ss_cold (doc/failures.md,
       58 to 61). gt_seq keeps BSTn and its counts for the next attempt.
     - restore_false and restore_live benches, rows restore_false and restore_live (project),
       every corner
     - Unmet, pending; figures in README and signoff/pending. Extracted OTA core.
   * - Y5
     - With channel 2 off, closed switches would put ELP2 onto VREF.
     - high
     - Not built yet: channel 2 off (PD2) is a later step. gt_seq keeps a waiting channel's
       state, but needs a 17th flop for PD2's release.
     - pending: i_one_channel, pd2_wake
     - Not run.
   * - Y6
     - The drawn capacitor array's budget leaves CMRR unbounded.
     - medium
     - Not built yet: the MiM capacitors stay schematic.
     - pending: gt_cap
     - Not run. cmrr_50 stands at 91.5 dB at tt on the schematic capacitors.
   * - Y7
     - Window edges built on the divider's taps drift from VREF after a VDD step.
     - low
     - Each edge compares two differences, (OUT - th) against (VREF - RAW) and (tl - OUT) against
       (RAW - VREF), so the edges are VREF +- (th - RAW), wherever VREF lags.
     - ovr bench, row ovr_edge (project; 10 samples at tt), every corner
     - Edges 404.8 and -405.5 mV at tt against +-400; the worse edge within 19.9 mV over the tt
       samples (<= 30); 6 mVpp never trips (91 to 99 mV to spare over the samples). Schematic of
       gt_ovr in its block bench. No run steps VDD: pending (ovr_vdd_step).
   * - Y8
     - The ADC's sampling kick is unstated.
     - medium
     - Not built yet.
     - pending: adc_kick
     - Not run.
