Gull-Tail review table
======================

Every case raised in the design reviews of Gull-Tail: the review of the plan (R1 to R11), its
second reading (S1, S2) and the review of the first whole circuit (V1 to V10), with its severity,
the fix as built (or the reason for none), the test or run that shows it, and the result. Unless a
line says otherwise, a result comes from ``signoff run signoff/gulltail.toml`` (CI) on four
corners (tt; ss_cold: ss, 0 C, 1.62 V; ff_hot: ff, 70 C, 1.98 V; ff_hot_low: ff, 70 C, 1.62 V) with
10 mismatch samples at tt where the row asks for them, and names whether it is schematic or
extracted. The README lists each run's date and the extracted rows. Severity: *high* (a binding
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
     - 54.3 to 68.7 deg (>= 45), gain margin >= 11.7 dB; extracted OTA core.
   * - R2
     - Reference ripple reaches the ADC through OUT - VREF.
     - high
     - MID filter (gt_pr, gt_fs, 10 pF) before the follower; readings of OUT - VREF.
     - psrr bench, OUT and OUT - VREF on both pins
     - VDD readings 110 to 113 dB at 1 kHz (nominal corners); the worst reading is the VSS
       one (V1).
   * - R3
     - An NMOS-input reference follower has no room for its tail at VREF = 0.63 V.
     - high
     - PMOS-input (lvt) five-transistor follower, PMOS tail.
     - loop bench: saturation margins of gt_buf, pm_ref
     - ss_cold margins 0.44 / 0.44 / 0.57 V; pm_ref >= 90.0 deg.
   * - R4
     - A switch body diode across Cf is forward-biased by the output swing.
     - high
     - T-switch, both devices in one well on the middle node, clamped to VREF while open.
     - thd bench, every corner
     - -62.2 (ff_hot) to -65.3 dB; extracted OTA core.
   * - R5
     - Junction leakage times the pseudo-resistance pulls the inputs off VREF.
     - high
     - No n+ or well junction on INP/INN; every junction on them sits near 0 V; junction areas on
       every device; wells of the pseudo-resistors on driven nodes.
     - ac bench, vin_err_mv (op, gmin 1e-18)
     - <= 0.015 mV at the corners; <= 2.4 mV over the samples (that is the OTA's offset).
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
     - THD <= -62.2 dB; R_PR 0.60 to 0.85 Tohm, R_PR Cf <= 0.17 s.
   * - R9
     - NMOS mirror flicker.
     - medium
     - Mirror of nfet_01v8_lvt 24/8 (lower flicker coefficient and Vgs), pair 4 x 25/2 a side.
     - noise bench, contributions by device
     - 4.69 to 4.98 uVrms in all; mirror 2.8 uV a device, pair 1.8 uV (tt).
   * - R10
     - CI time.
     - low
     - Short decks; faults aimed at short benches (the logic fault at the seq bench, the model
       fault at the model bench); long records (model THD sweep, wake-up with a live input,
       noise record, long wake-up, corners with mismatch) are make targets outside CI.
     - ``.ci/run`` in a fresh clone, empty HOME
     - 7 min 52 s on 8 cores, the stock flow and the four corners of the model included (aim:
       30 minutes).
   * - R11
     - Noise frozen at release.
     - medium
     - Gate ramp from IBIAS (~280 us); a .noise estimate.
     - noise bench, frozen_out_mvrms (estimate)
     - 2.15 to 2.55 mVrms at OUT (estimate) against the project row's 2.0: pending (V8).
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
       -0.495 to +0.494 V, inside the output's range (-0.63 to +0.91 V at the nearest corner).
       Model, fitted from the extracted OTA core and schematic blocks.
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
     - Worst of four readings (extracted OTA core): 77.0 to 103.8 dB at the nominal corners;
       >= 75.9 dB over the samples at tt, ss_cold and ff_hot_low; cmrr_50 >= 75.8 dB. Before the
       inputs were routed as mirror images in the layout, ff_hot read 69.8 dB (doc/failures.md,
       27). On the schematic the VSS and common-mode readings moved between 78 and 104 dB with
       gmin and solver (the kit's charge model of the pseudo-resistor elements near Vds = 0,
       doc/failures.md, 21); the VDD readings hold within 1 dB. With Cc in the Miller position
       (the planted fault's copy, extracted core) the VSS sor_100k falls from 52.1 to 47.0 dB at
       tt and from 50.7 to 46.4 dB at ff_hot_low, the VDD one from 55.1 to 53.0 dB, the VSS
       psrr at 1 kHz holds, and the settle-mode phase margin falls from 65.8 to 32.4 deg: the
       fault fails pm_settle.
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
     - out_offset <= 2.44 mV at tt samples, 0.10 to 7.67 mV at ff_hot_low samples (<= 20);
       MID - RAW < 0.1 mV. 3 mV in series: OUT - VREF 9.7 mV at ff_hot, THD -57.4 dB.
       wake_long (extracted OTA core) ends within 0.23 mV of the operating point in all 10
       samples; the worst sample -7.49 mV at the operating point, -7.71 mV after 3 s.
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
     - gain_low >= 39.76 dB (tt samples), >= 39.70 (ss_cold samples), >= 39.79 (ff_hot_low
       samples); gain_high <= 40.06 dB; a0 101.3 to 105.8 dB (extracted core). At the crossing
       ff, 70 C, 1.62 V with passives high gain_low is 39.69 dB (datasheet, crossings).
   * - V5
     - THD margin 1.5 dB at ff, 70 C, 1.62 V.
     - medium
     - Cascoded, balanced first stage; bounded pseudo-resistor.
     - thd bench at four corners; with 3 mV in series at ff_hot (once)
     - -62.5 dB at ff_hot_low; -57.4 dB at ff_hot with 3 mV in series (3-sigma offset ~2.4 mV).
   * - V6
     - The booster loops have no margin of their own on any bench.
     - medium
     - Booster input brought out (cnb), joined to cn at the channel; Middlebrook injection there.
     - loop bench, pm_boost (project row), run and settle mode
     - 83.3 to 87.2 deg, gain margin >= 11.7 dB.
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
     - Listed (frozen_noise); chance estimate in doc/datasheet.md.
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
