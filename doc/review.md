# Review table

Each finding of the design review of the plan (R1 to R11), and each case of the second review of
the plan (S1, S2), with the fix as built, the test or run that shows it handled, and its result
or why it is pending. Figures are from `signoff run signoff/gulltail.toml` on 2026-12-25, on the
schematic, at tt, ss_cold and ff_hot unless a line says otherwise (see README.md, Results).

| # | finding | fix as built | test or run | result |
|---|---|---|---|---|
| R1 | Settle-mode stability: with FS = 1 the OTA is a follower driving 2 pF plus Cin through the switch and 10 kOhm; an unboosted compensation cascode gives PM 16 to 40 deg. | Regulated (boosted) cascodes in gt_ota (nfet_01v8_lvt boosters, gm_c ~ gm5 (1 + A_b)); booster outputs compensated with 400 fF each, after the loop bench showed a ~15 MHz booster resonance lifting the settle-mode loop gain above 0 dB; T-switch widened to 6 um (R_on 7 kOhm at tt) so the Cin pole-zero pair lags less. | loop bench: Middlebrook injection between OA and FB with FS = 1, least PM over every unity crossing, gain margin printed | pm_settle 71.2 / 57.9 / 74.3 deg (tt / ss_cold / ff_hot) >= 45; no -180 deg crossing below 100 MHz. Met. |
| R2 | Reference ripple reaches the ADC: unfiltered VREF = 0.389 VDD gives 48 dB input-referred on OUT - VREF. | MID low-pass: gt_pr (1.9 to 3.4 Tohm) with gt_fs across it and Cmid 10 pF (corner < 0.01 Hz), shorted by FS during wake. | psrr bench: worse of OUT and OUT - VREF | psrr_in_1k 109.8 / 107.9 / 109.6 dB; 10 mismatch samples at tt 108.7 to 112.3 dB; OUT alone 111 to 118 dB. Met (schematic; the row is judged on the extracted core, pending). |
| R3 | Reference follower headroom: an NMOS-input follower at VREF = 0.63 V leaves no room for its tail. | gt_buf: PMOS-input (pfet_01v8_lvt 20/1) five-transistor follower, PMOS tail mirrored from IB_BUF. | loop bench: gt_buf's saturation margins (Vds - Vdsat) printed; pm_ref unloaded and loaded | ss_cold: tail 0.44 V, input device 0.44 V, mirror 0.57 V of margin; pm_ref 90.1 / 90.2 / 91.0 deg. Met. |
| R4 | Switch body diode across Cf forward-biased by the 250 mV output peak (THD -46 to -48 dB at ff_hot). | gt_fs T-switch: both PMOS in one well on the middle node, clamped to VREF by an NMOS while open; no junction from INN to OUT. | thd bench at every corner | thd -60.9 / -60.6 / -59.9 dB <= -54. Met. |
| R5 | Leakage times gigaohms pulls INP/INN off VREF. | No n+ diffusion or well-to-substrate junction on INP/INN: the switch's p+ on INN sits in the middle-node well (at VREF when open); the pseudo-resistors' wells sit on VREF and OUT (driven), so their substrate leakage never reaches a gigaohm node; every device has junction areas, every well its pd2nw diode. | ac bench: vin_err_mv at every corner (op with .nodeset, gmin 1e-18) | inputs_at_ref 1.18 / 1.27 / 1.14 mV <= 10. Met. |
| R6 | Power-up with PD low leaves gt_seq's flops random; the inputs may never be tied. | PD = 1 during the supply ramp is a stated requirement (datasheet, pins); gt_seq resets on PD alone. | the logic bench's case starting from random flop states | Not built yet: the seq bench is pending (seq_logic, gulltail:spec:seq_reset). |
| R7 | Initial conditions that hide failures: a silent transient-op fallback, or inputs precharged to VREF. | Every operating-point bench (ac, psrr, noise, thd, loop, prres) uses .nodeset and gmin 1e-18, and its post (benches/opcheck.py) fails when ngspice fell back to a transient op; the function bench holds PD high 0 to 100 us, starts INP/INN at their power-down values and prints the input errors 1 us before the release. | op_fallbacks printed by each op bench; function bench inp_err_mv, inn_err_mv | op_fallbacks = 0 at every corner (before the biased pseudo-resistor, ss_cold needed the fallback and failed, see failures.md); input errors before release < 0.3 uV. Met. |
| R8 | THD where the pseudo-resistor is lowest (a two-element stack at ff_hot: HD3 ~ -45 dB). | gt_pr: four elements of two devices each, mirrored about the middle; gate biases from replicas, so each element's current is set (bounded) and R_PR stays within 1.9 to 3.4 Tohm; second stage linear over the output window. | thd bench at ff_hot (and every corner); prres bench | thd -59.9 dB at ff_hot; PR current at +-250 mV <= 30 fA (Cf carries 31 pA). Met. |
| R9 | NMOS mirror flicker (its NOIA is 8x the PMOS's): a small mirror alone gives 7 to 9 uVrms. | Mirror devices 30/6 (180 um^2), 2 uA a side; the mirror pole counted in the settle-mode loop (loop bench). | noise bench: contributions by device (benches/noise.py from every source's total) | Total 8.49 uVrms <= 10 at every corner (met), but at ff_hot the mirror gives 7.5 uVrms (5.35 + 5.24 in power) against its 3.5 uVrms share and the pair 3.85 against 3.5: the 7 uVrms target is missed. Pending (noise_share). |
| R10 | CI time: the function deck runs 33 times. | Function deck stops at 6.1 ms and saves few nodes. | CI's sign-off time | Function deck ~7 s a run; the whole `signoff run` 53 s on 8 cores (6.2 core-minutes). Met. |
| R11 | Noise frozen at release (kT/C of Cin through 10 kOhm plus the OTA's settle-mode noise), ~3.5 mV rms with a hard release. | The switches' gate ramps over ~280 us (gt_ramp, current from IBIAS into 4 pF: ~6.5 mV/us, one e-fold of switch resistance every 5 to 8 us); READY rises 16 CLK32 periods after FS, after the ramp. | noise bench: settle-mode estimate from .noise (frozen_out_mvrms; frozen_hard_out_mvrms for a hard release) | 2.49 / 2.34 / 2.70 mVrms at OUT (hard release 4.9 to 7.0); 2.03 to 2.17 mVrms of it is kT/C of the two 20 pF inputs. The project row frozen_noise (<= 2.0 mVrms) is missed: pending. |

## Second review of the plan

| # | case | what was run | fix as built | result |
|---|---|---|---|---|
| S1 | The OTA's own noise, frozen at release over its full bandwidth, was left out of the settle budget: with the 20 us ramp a switch turns off in ~0.1 us per e-fold, so the OTA noise is not filtered; the total may miss the 10 mV window in one wake of ten, while settle_err_mv (a silent transient) passes. | noise bench, settle-mode estimate at every corner. With the first switch (20 us ramp, 0.42 um devices) a first estimate (each side's spectrum to 100 MHz, added in power) gave 8.35 mVrms at tt; the ramp's e-fold time was ~0.1 us. | Ramp over ~280 us, ending ~760 us after enable, READY delayed to the 32nd CLK32 edge; the estimate now filters the spectrum by the release (t_e from a transient of the ramp) and the settle window, and adds kT/Cin for each switch. | Held. Fixed in part: 2.34 to 2.70 mVrms at OUT. Still open and listed: the frozen_noise row (2.0 mVrms, the 10 mV window less 3 mV offset and 1 mV injection, at 3 sigma) is missed by the kT/C floor of the 20 pF inputs. |
| S2 | A wake-up with a live signal leaves OUT offset and clipping for a time that nothing bounds: the zero-bias pseudo-resistor has a minimum (400 Gohm at ff_hot) but no maximum. | A plain ngspice operating point of the zero-bias gt_pr with 10 mV across gave no meaningful current at tt and colder (sign and size at the solver's tolerance; 0.45 Tohm at ff 70 C); every operating-point bench at ss_cold then needed the transient fallback; with the element replaced by a 100 Tohm resistor the same ac bench converged. | gt_pr biased from replicas (gt_prb), IBIAS-derived: R_PR 1.9 / 2.3 / 3.4 Tohm, R_PR Cf <= 0.68 s (project row pr_tau <= 1 s, prres bench). | Held. Fixed for the bound: pr_tau met at every corner. The wake-up with the 5 mVpp input present is not simulated yet (recovery takes ~3 R_PR Cf, up to 2 s): pending (wake_signal). |
