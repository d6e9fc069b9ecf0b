# Gull-Tail

Gull-Tail is a power-gated ECG/EMG amplifier macro for a SKY130 wearable microcontroller: two
channels that share one reference, each with two electrodes in (each through 10 kOhm) and 40 dB
of AC-coupled differential gain from 20 Hz to 2 kHz into the 2 pF sampling capacitor of the MCU's
ADC, around a buffered 0.7 V reference common to both, from 1.62 to 1.98 V and 0 to 70 C, at
17.8 uA active (both channels, fast restore on) and a few nA to tens of nA in power-down
(sequencer gates included). Its OTA uses
indirect compensation: the compensation capacitor returns from the output to the low-impedance
cascode source node (`cn`) of the first stage's NMOS load, not to the second-stage gate, so supply
ripple is not coupled onto the output the way a Miller capacitor couples it. A wake-up sequencer
(SystemVerilog) holds fast-settle switches across the gigaohm bias elements while the circuit
wakes, then lets them go slowly; with fast restore on (FR = 1) it also watches each output through
a window comparator and, when an electrode step rails a channel, closes that channel's switches
for 244 us (a restore), so the channel is back in a fraction of a millisecond instead of seconds,
and the other channel never notices. A Verilog-A model (`model/gt_amp.va`), fitted afresh at each
corner from runs of one channel of the transistor circuit, stands in for a channel in system
simulations.

Every block is hand-written SPICE on the kit's 1.8 V devices, cap_mim_m3_1 and res_high_po
(`design/`); nothing ideal stands in or between the blocks. The OTA core is drawn
(`layout/gt_ota.py`) and every sign-off bench simulates its extraction in both channels; the other
blocks are simulated from their schematics with junction areas and estimated wire loads.

## Block diagram

```
             one channel (gt_chan), twice: channel 1 and channel 2
ELN -[10k]-||Cin 20p-+------------------------------------------ INN --|-\
                     +-- Cf 200f ----------+                             |  >- gt_ota -- OA --+-- OUTn
                     +-- gt_pr (ga | gb) --+-- FB (OUT side)       INP --|+/      cn --||Cc--+   2 pF (ADC)
                     +-- gt_fs (T) --------+ (clamp to RRn)
ELP -[10k]-||Cin 20p-+------------------------------------------ INP
                     +-- Cg 200f -- VSS
                     +-- gt_pr (ga | ga) ---------- VREF
                     +-- gt_fs (T) ---------------- RRn (restore follower in gt_ovr)
             shared by both channels
VDD -gt_div- RAW -[gt_pr || gt_fs]- MID =Cmid 10p -gt_buf (PMOS-input 5T follower)- VREF (to the ADC too)
IBIAS 1 uA -gt_bias- IB_OTA1 0.5u, IB_OTA2 0.5u, IB_BUF 0.5u, IB_FS 0.1u -gt_ramp- switch gates FSG (MID),
                     FSG1, FSG2 (each channel's two switches: FS or RSn)
                     IB_PR 0.1u -gt_prb- ga = VREF - Vb, gb1 = OUT1 - Vb, gb2 = OUT2 - Vb, kc = VREF + Vgs(1 nA)
                     IB_OVRn 23n -gt_ovr (a channel)- OVRn (OUTn outside VREF +- 4/18 VDD), RRn (VREF's copy)
CLK32, PD, FR, OVR1, OVR2 -gt_seq (SystemVerilog)- FS, RS1, RS2, BST1, BST2, READY1, READY2
                                                                  PD: every analog block (1 = off)
```

In band `OUTn = VREF + 100 (ELPn - ELNn)` for n = 1, 2; Cin : Cf : Cg = 100 : 1 : 1 units of 200 fF.

| cell | file | job |
|---|---|---|
| gt_ota | design/gt_ota.spice | two-stage OTA: pfet_01v8_lvt pair (4 x 25/2 a side) with cascodes whose gate follows the tail node, lvt NMOS mirror 24/8 with regulated cascodes, `cn` brought out for Cc and `cnb` for its booster; lvt NMOS second stage with a VDD-referenced self-cascode PMOS load. Drawn: `layout/gt_ota.py` |
| gt_pr | design/gt_pr.spice | pseudo-resistor: four pfet_01v8 1/4, gates biased from replicas, wells on driven nodes; 0.60 to 0.85 Tohm over the corners |
| gt_prb | design/gt_prb.spice | gate biases of the pseudo-resistors: replica pfet_01v8 300/4 at ~10 pA made from IBIAS, rising with temperature, one on VREF and one on each channel's OUT; the switches' clamp gate kc from a 1 nA NMOS diode on VREF |
| gt_fs | design/gt_fs.spice | fast-settle T-switch: two pfet_01v8_lvt 6/0.35 in one well on the middle node; once open, the middle node joins (through MG, on the ramp) a clamp to VREF that carries at most ~1 nA |
| gt_ramp | design/gt_ramp.spice | three switch gates (the MID filter's on FS; each channel's on FS or RSn): each falls at once and rises at ~6.5 mV/us (IBIAS-derived current into 4 pF) when released |
| gt_div | design/gt_div.spice | res_high_po divider 7:18, 7.2 MOhm (0.25 uA), with a power-down switch; taps th = 11/18 and tl = 3/18 VDD for the window |
| gt_ovr | design/gt_ovr.spice | one a channel: the window comparator (OVRn = 1 while OUTn is outside VREF +- 4/18 VDD; each edge compares (OUT - th) with (VREF - RAW), so it follows VREF) and the restore follower (class AB, output rrn, inputs on VREF through 2.4 MOhm into 4 pF) |
| gt_buf | design/gt_buf.spice | PMOS-input five-transistor reference follower |
| gt_bias | design/gt_bias.spice | self-cascode NMOS mirrors from IBIAS, one OTA output a channel, IBIAS blocked in power-down |
| gt_chan | design/gt_chan.spice | one channel: Cin, Cf, Cg, Cc, two gt_pr, two gt_fs (INP's returning to rrn, both clamped to rrn), gt_ota, an output limiter |
| gulltail | design/gulltail.spice | the macro (ports `vdd vss elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2`): gt_bias, gt_prb, gt_ramp, gt_div, MID filter, gt_buf, two gt_chan, two gt_ovr |
| gt_seq | rtl/gt_seq.sv | FS = 1 while PD and for 16 CLK32 rising edges after PD falls; READYn 192 edges after FS with FR = 1 (it counts BSTn's 64 edges, for a boost the macro does not have yet, and 128 more), 16 with FR = 0; with FR = 1, a channel outside its window at two successive edges is restored (RSn 8 edges, then the same 192 before READYn); 16 flops, CLK32 gated by PD |

### Design choices

Each with its run in `doc/failures.md` and the review table `doc/design_review.rst`:
- **Soft release from IBIAS.** Three gate ramps (`gt_ramp`: the MID filter's, and one a channel for
  its two switches, so both sides of a channel open together) are charged by a current made from
  IBIAS (`gt_bias` output IB_FS), ~280 us in all, so the noise frozen at release is band-limited;
  gt_seq raises READY only once the ramp has ended.
- **Pseudo-resistor with a maximum.** `gt_pr` has gate inputs (`ga`, `gb`) and well inputs
  (`wa`, `wb`, on driven nodes); `gt_prb` makes the gate biases from IBIAS (output IB_PR), with a
  current that rises with temperature so R_PR falls where junctions leak most.
- **Common-mode rejection at its cause.** The pair's cascodes hold its Vsd under a common-mode
  input (their gate follows the tail node), and the mirror and second stage are lvt so that both
  cascode drains sit alike; the OTA brings out its booster's input (`cnb`, joined to `cn` in the
  channel) for the booster loop's own margin, and its second-stage gate (`o1`) as a probe pin.
- **T-switch.** Both devices of `gt_fs` sit in one well on the middle node, 6 um wide for the
  settle-mode phase margin, the gigaohm side on an inner diffusion strip.
- **A railed channel leaves the reference alone.** Once a switch has let go, its middle node
  joins, through a device on the ramp, a clamp to VREF that carries at most ~1 nA (its gate is a
  replica at 1 nA, `kc`). An output limiter in each channel keeps a railed OUT ~0.45 V under VDD,
  where the switch's output-side device stays off. A channel held at a rail moves VREF, and the
  other channel's output with it, by under 0.3 mV (overload bench, row ref_overload), and is back
  at VREF within 0.1 ms of a 10 ms overload's end (after a negative one at ff_hot_low, OUT is
  left about 10 mV from VREF, decaying with R_PR Cf, and takes more than 10 ms to come within
  10 mV; 13.7 ms on the macro before fast restore, extracted OTA core, `make recovery-long`).
  The switches' clamp now returns that current to the channel's restore follower, not to VREF.
- **Fast restore that leaves the reference alone.** A restore returns INP to rrn, a copy of VREF
  from a follower that runs whenever PD = 0 and reads VREF through an RC; a closing switch's edge
  and a railed OUT's junction current go into that follower. gt_ovr's window edges compare two
  differences so that they follow VREF, not the divider. With a large signal present, a release
  freezes the input's value, and the macro has no boost yet to clear it (restore_false,
  restore_live: pending, review Y4).

## Results

From `signoff run signoff/gulltail.toml` (kind models, ngspice 45, sky130A models) in CI on
2026-12-25, with the **OTA core extracted** (C only, Magic) and the other blocks **schematic**.
Corners: tt (27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V, res/cap high), ff_hot (ff, 70 C, 1.98 V,
res/cap low), ff_hot_low (ff, 70 C, 1.62 V, res/cap low). Rows with samples are judged on 10
fixed-seed mismatch samples at tt. The source column says where a figure comes from: the
extracted core, the **model** (fitted in the same run at the same corner), the **RTL** or the
sequencer's **gate netlist**. `doc/datasheet.md` has every figure with its least and greatest over
corners and samples (ss_cold and ff_hot_low samples too, from `make corners-mismatch`), the
crossings, the model's parameters and the estimates.

| row | limit | least | greatest | source, bench |
|---|---|---|---|---|
| gain_low (dB) | >= 39.5 | 39.75 (ss_cold) | 39.83 (ff_hot) | extracted, ac |
| gain_high (dB) | <= 40.5 | 39.96 (tt sample) | 40.05 (ff_hot) | extracted, ac |
| thd (dB) | <= -54 | -64.7 (tt) | -58.3 (ff_hot_low) | extracted, thd |
| noise (uVrms) | <= 10 | 4.69 (ss_cold) | 4.98 (ff_hot_low) | extracted, noise |
| psrr, worst of VDD and VSS pins on OUT and OUT - VREF (dB) | >= 60 | 79.3 (tt sample) | 110.0 (ff_hot) | extracted, psrr |
| settle (mV), FR = 1 | <= 10 | 0.014 (ss_cold) | 4.65 (tt sample) | extracted, function |
| i_active (uA), tt, both channels, gt_seq's gates, FR = 1 | <= 20 | 17.76 | | extracted core and gates, supply |
| i_powerdown (nA), ff_hot, every block and gt_seq's gates, CLK32 running | <= 100 | | 21.8 | extracted core and gates, supply |
| function_tt / function (dB), FR = 1 | 39.5 to 40.5 | 39.93 (ss_cold) | 39.95 (ff_hot) | extracted, function |
| pm_run / pm_settle / pm_ref (deg) | >= 45 | 90.5 / 54.5 (ss_cold) / 100.8 | 90.6 / 68.7 / 104.5 | extracted, loop |
| inputs_at_ref (mV) | <= 10 | 0.011 (tt) | 2.37 (tt sample) | extracted, ac |
| model_gain (dB) | <= 0.2 | 0.009 (ss_cold) | 0.019 (ff_hot) | model against extracted, model |
| seq_bench, seq_reset | 0 | 0, 0 | | RTL, seq (3,731,426 checks) |
| flow_drc | 0 | 0 | | gate netlist, flow |
| flow_setup / hold, slow (ns) | >= 0 | 15255.8 / 0.819 | | gate netlist and SPEF, flow |
| flow_setup / hold, fast (ns) | >= 0 | 15257.7 / 0.189 | | gate netlist and SPEF, flow |
| sor_100k (stretch, dB) | >= 35 | 49.9 (tt sample) | 54.2 (tt sample) | extracted, psrr |
| dynamic_range (stretch, dB) | >= 55 | 57.7 (ff_hot_low) | 61.0 (ff_hot) | model, model |
| cmrr_50 (project, dB) | >= 70 | 78.8 (tt sample) | 133.5 (ff_hot) | extracted, psrr |
| out_offset (project, mV) | <= 20 | 0.009 (tt) | 2.44 (tt sample) | extracted, ac |
| pm_boost (project, deg; the OTA's booster loop) | >= 45 | 83.3 (ff_hot) | 87.1 (ss_cold) | extracted, loop |
| pr_tau (project, s) | <= 1 | 0.121 (ff_hot) | 0.170 (ss_cold) | schematic, prres |
| model_a0 (project, dB) | 39.5 to 40.5 | 40.02 (ss_cold) | 40.04 (ff_hot) | model, model |
| frozen_noise (project, mVrms, estimate) | <= 2.0 | 0.84 (ss_cold) | 1.05 (ff_hot) | extracted, noise |
| crosstalk_1k (project, dB) | >= 80 | 122.1 (tt sample) | 145.9 (tt sample) | extracted, ac |
| ref_overload (project, mV) | <= 1 | 0.009 (ss_cold) | 0.019 (ff_hot) | extracted, overload |
| restore_ms (project, ms) | <= 2 | 0.157 (ff_hot_low) | 0.177 (ss_cold) | extracted, restore |
| restore_ref (project, mV) | <= 1 | 0.25 (ss_cold) | 0.72 (ff_hot) | extracted, restore |
| pm_rr (project, deg; the restore followers) | >= 45 | 57.7 (ff_hot_low) | 61.3 (ff_hot) | extracted, loop |
| ovr_edge (project, mV) | <= 30 | 7.3 (tt sample) | 19.9 (tt sample) | schematic, ovr |
| ovr_response (project, us) | <= 15 | 1.9 (ff_hot) | 9.8 (ss_cold) | schematic, ovr |
| rr_offset (project, mV) | <= 5 | 0.17 (tt sample) | 2.40 (tt sample) | schematic, ovr |
| restore_false (project), unmet, pending | 0 | 2 (ff_hot) | 6 (ff_hot_low) | extracted, restore_false |
| restore_live (project, ms), unmet, pending | <= 10 | > 30 at every corner (the bench's span; 71 to 73 mV off at its end) | | extracted, restore_live |
| a0 of the core alone (dB), signoff/gt_ota.toml | >= 80 | 101.3 (ff_hot_low) | 105.8 (ff_hot) | extracted, ota_a0 |

Each figure is the worse channel's; the benches print each channel's beside it. The two channels'
gains at 1 kHz differ by at most 0.014 dB over the tt samples (ac bench, gain_match_1k_db). The
window comparator's and restore follower's rows (ovr bench) are met on the schematic of gt_ovr in
its block bench; the restore rows run the whole macro.

`signoff run signoff/gt_ota.toml`: SIGNOFF PASS (DRC zero in KLayout and Magic, LVS match, 8909
um^2, the a0 row, the layout fault caught). `signoff run signoff/gulltail.toml`: SIGNOFF OPEN,
every locked row met; what fails is on the pending list (signoff/pending): the project rows
restore_false and restore_live (a signal present at a restore's release, review Y4), gj_rpr (the
offset gain at 70 C, four recorded attempts), and the parts not built yet (the boost, channel 2
off, the ADC's kick bench, the drawn capacitor array, a VDD step for the window). The six planted
faults are caught:

- Cc in the Miller position fails pm_settle: 29.8 to 32.3 deg.
- Cf drawn 10% small moves the model's a0 to 40.92 to 40.96 dB and fails model_a0.
- Channel 2's pseudo-resistor biased from channel 1's replica fails crosstalk_1k: 55.7 to 66.9 dB.
- INP's switch returned to VREF instead of the restore node fails restore_ref: 246 to 249 mV.
- A pair unit wired to the other side of the layout fails LVS.
- gt_seq releasing FS on the 15th edge gives 63,545 failures in the seq bench.

CI (`.ci/run` in a fresh clone with an empty HOME) took 54 min 30 s on 8 cores (review case
R10), over the 30 minutes it aims at (pending: ci_time): the restore benches (40 to 60 ms of the
whole macro with gt_seq acting, at four corners) and the supply bench with the gate netlist take
most of it. That covers the set-up, the build (the stock flow included), 207 tests, and both
configurations with their faults.

Outside CI (these runs were made on the two-channel macro before fast restore and not run
again), `make model-long` runs the model at each corner: THD against amplitude, the wake-up
with a 5 mVpp input present, and a 64 s noise record. With the input present, OUT's offset is
within 10 mV of VREF 0.34 to 0.62 s after the release. The results are in the datasheet.

![wake-up](doc/function_tt.png)

## Commands

On a fresh Debian machine with the kit (`$PDK_ROOT/sky130A`), ngspice, Icarus Verilog, Magic,
Netgen, KLayout and the `signoff` command installed:

    .ci/setup && make run     # set-up, then the main job: the whole circuit at tt (wake-up and
                              # amplification), its figures, and build/run/function_tt.png
    .ci/setup && make test    # set-up, then the tests of the measurements (gulltail/ on tests/cases/)

`.ci/setup` installs what the project uses (apt: make, rsync; pip: numpy, pytest, matplotlib, and
klayout where the layout's Python lacks it) and checks the tools that come with the machine
(OpenVAF, OpenROAD, Yosys, OpenSTA and the stock flow in `$FLOW_HOME` among them). The other make
targets:

- `make layout` draws the OTA core (build/gds/gt_ota.gds, doc/gt_ota_layout.png).
- `make flow` takes gt_seq through the kit's stock OpenROAD flow and writes its gates as SPICE
  for the supply bench.
- `make bench` writes build/bench/gulltail_metered.spice, the macro's top level with a 0 V source
  on each block's supply (benches/metered.py), for the supply bench's per-block currents.
- `make seq` runs the logic bench and the reset test.
- `make check-seq-cosim` runs gt_seq alone through d_cosim.
- `make plots` rewrites the bench plots in `doc/`.

Outside CI, with results in `doc/datasheet.md`:

- `make model-long`: the model at each corner, with its plots.
- `make wake-long`: three seconds from the wake-up at ff_hot, 10 samples.
- `make corners-mismatch`: ac, psrr and function with 10 samples at ss_cold and ff_hot_low.
- `make recovery-long`: channel 1's own recovery from a 10 ms overload of either sign, two
  seconds at each corner.
- `make miller-compare`: the product beside a Miller-compensated copy tuned to the same
  settle-mode phase margin (tests/cases/miller_tuned.patch), loop and psrr at each corner,
  build/miller/compare.md.

CI (`.ci/run`) runs the set-up, builds everything from source (`make all`), runs `make test`,
runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command (`signoff help`): it runs the benches in `benches/` at every
corner and holds each figure to the rows of `signoff/gulltail.limits.toml`, an exact copy of the
locked rows, which `signoff/gulltail.toml` includes (kind models: the whole two-channel macro, the
OTA core extracted in both channels). `signoff/gt_ota.toml` (kind analog) signs off the drawn core
alone: DRC, LVS, extraction and its open-loop gain. `signoff/long/wake.toml` holds a bench too long
for CI. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each with its
reason and best figure. Kind models does not check that the corners are present, that the blocks
are transistors, or that a post script's figure comes from a simulation: the decks instantiate the
transistor cells of `design/` and run at each corner that signoff sets, and each post script reads
only what its own deck wrote in that run. Three benches are the project's own commands, whose
figures signoff takes as printed:

- `model` (`model/fit.py`) simulates the cells through the header and netlist that signoff gives
  at each corner, fits the model, and runs it through OpenVAF's OSDI.
- `seq` (`benches/seq.sh`) runs the Icarus bench and the reset test.
- `flow` (`flow/run.sh`) runs the stock OpenROAD flow and OpenSTA.

Each works only in its own run folder and keeps nothing between runs.

## Repository

`design/` cells (one subcircuit a file), `layout/` the OTA core's drawing script, `rtl/` sequencer,
its d_cosim wrapper, logic bench and reset test, `model/` the Verilog-A model, its fit (the command
bench `model`) and its long runs, `flow/` the stock OpenROAD flow's script, constraints and gate
netlist converter, `benches/` ngspice decks, their post scripts, the seq command, the metered top
level's generator and the Miller comparison, `gulltail/` measurements (THD, gain from a sine, PSRR,
settling, loop margins, frozen noise, model fits) tested in `tests/` on `tests/cases/` (with the
Miller variant's patch), `tests/faults/` the planted faults' patches, `signoff/` configurations and pending
list, `doc/` (datasheet, plots and their generator `doc/plots.py`, `failures.md`,
`design_review.rst`), `Makefile`, `.ci/`.
