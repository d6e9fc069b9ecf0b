# Gull-Tail

Gull-Tail is a power-gated ECG/EMG amplifier macro for a SKY130 wearable microcontroller: two
electrodes in (each through 10 kOhm), 40 dB of AC-coupled differential gain from 20 Hz to 2 kHz into
the 2 pF sampling capacitor of the MCU's ADC, around a buffered 0.7 V reference, from 1.62 to 1.98 V
and 0 to 70 C, at 11.4 uA active and 6 nA in power-down. Its OTA uses indirect compensation: the
compensation capacitor returns from the output to the low-impedance cascode source node (`cn`) of the
first stage's NMOS load, not to the second-stage gate, so supply ripple is not coupled onto the
output the way a Miller capacitor couples it. A wake-up sequencer (SystemVerilog) holds fast-settle
switches across the gigaohm bias elements while the circuit wakes, then lets them go slowly.

Every block is hand-written SPICE on the kit's 1.8 V devices, cap_mim_m3_1 and res_high_po
(`design/`); nothing ideal stands in or between the blocks. This is the first whole circuit: every
block is a first cut on transistors, simulated as a schematic (with junction areas and estimated wire
loads); nothing is drawn yet.

## Block diagram

```
ELN -[10k]-||Cin 20p-+------------------------------------------ INN --|-\
                     +-- Cf 200f ----------+                             |  >- gt_ota -- OA --+-- OUT
                     +-- gt_pr (ga | gb) --+-- FB (OUT side)       INP --|+/      cn --||Cc--+   2 pF (ADC)
                     +-- gt_fs (T) --------+
ELP -[10k]-||Cin 20p-+------------------------------------------ INP
                     +-- Cg 200f -- VSS
                     +-- gt_pr (ga | ga) ---------- VREF
                     +-- gt_fs (T) ---------------- VREF
VDD -gt_div- RAW -[gt_pr || gt_fs]- MID =Cmid 10p -gt_buf (PMOS-input 5T follower)- VREF (to the ADC too)
IBIAS 1 uA -gt_bias- IB_OTA 1u, IB_BUF 0.5u, IB_SPARE 1u, IB_FS 0.1u -gt_ramp- switch gate FSG
                                                      IB_PR 0.1u -gt_prb- ga = VREF - Vb, gb = OUT - Vb
CLK32, PD -gt_seq (SystemVerilog)- FS (1 = switches closed), READY          PD: every analog block (1 = off)
```

In band `OUT = VREF + 100 (ELP - ELN)`; Cin : Cf : Cg = 100 : 1 : 1 units of 200 fF.

| cell | file | job |
|---|---|---|
| gt_ota | design/gt_ota.spice | two-stage OTA: pfet_01v8_lvt pair (4 x 25/1 a side), cascoded NMOS mirror 30/6 with boosted (regulated) cascodes, `cn` brought out for Cc; NMOS common-source second stage with a VDD-referenced cascoded PMOS load |
| gt_pr | design/gt_pr.spice | pseudo-resistor: four elements of two pfet_01v8 1/20, gates biased from replicas, wells on driven nodes; 1.9 to 3.4 Tohm over the corners |
| gt_prb | design/gt_prb.spice | gate biases of the pseudo-resistors: replica pfet_01v8 at 10 pA made from IBIAS |
| gt_fs | design/gt_fs.spice | fast-settle T-switch: two pfet_01v8_lvt 6/0.35 in one well on the middle node, NMOS clamp of the middle node while open |
| gt_ramp | design/gt_ramp.spice | the switches' gate: falls at once when FS rises, rises at ~6.5 mV/us (IBIAS-derived current into 4 pF) when FS falls |
| gt_div | design/gt_div.spice | res_high_po divider 7:18 with a power-down switch |
| gt_buf | design/gt_buf.spice | PMOS-input five-transistor reference follower |
| gt_bias | design/gt_bias.spice | self-cascode NMOS mirrors from IBIAS, IBIAS blocked in power-down |
| gt_chan | design/gt_chan.spice | one channel: Cin, Cf, Cg, Cc, two gt_pr, two gt_fs, gt_ota |
| gulltail | design/gulltail.spice | the macro: gt_bias, gt_prb, gt_ramp, gt_div, MID filter, gt_buf, gt_chan |
| gt_seq | rtl/gt_seq.sv | FS = 1 while PD and for 16 CLK32 rising edges after PD falls; READY 16 edges later, after the ramp |

### Where the blocks differ from the plan

The macro's pins are as planned; inside, three things changed, each with its run in
`doc/failures.md`:
- **Soft release from IBIAS.** One gate ramp (`gt_ramp`) drives all three switches, charged by a
  current made from IBIAS (`gt_bias` output IB_FS), ~280 us in all instead of ~20 us, so the noise
  frozen at release is band-limited; `gt_fs` takes that gate (`g`) in place of an enable, and
  gt_seq raises READY 16 CLK32 periods after FS, once the ramp has ended.
- **Pseudo-resistor with a maximum.** `gt_pr` has gate inputs (`ga`, `gb`) and well inputs
  (`wa`, `wb`, on VREF or OUT) and a `vss` pin for its well diodes; `gt_prb` makes the gate
  biases from IBIAS (output IB_PR). The zero-bias element of the plan had no maximum resistance
  (~1e16 Ohm at ss_cold), which left the operating point at ss_cold to femtoampere currents.
- **T-switch.** Both devices of `gt_fs` sit in one well on the middle node and are 6 um wide, for
  the settle-mode phase margin.

## Results

All figures below come from one run of `signoff run signoff/gulltail.toml` (kind models, ngspice 45,
sky130A models) on 2026-12-25, on the **schematic** (no layout is drawn; the rows that the
specification judges on the extracted core are met on the schematic only). Corners: tt (27 C,
1.8 V), ss_cold (ss, 0 C, 1.62 V, res and cap high), ff_hot (ff, 70 C, 1.98 V, res and cap low);
mismatch samples (fixed seeds) only where a row asks for them. No figure here comes from a model or
an extracted layout.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| gain_low, least gain 20 Hz to 2 kHz (dB) | >= 39.5 | 39.643 | 39.633 | 39.647 | ac |
| gain_high, greatest gain 20 Hz to 2 kHz (dB) | <= 40.5 | 39.787 | 39.807 | 39.769 | ac |
| thd, 5 mVpp 100 Hz (dB) | <= -54 | -60.87 | -60.64 | -59.94 | thd |
| noise, 1 Hz to 1 kHz input-referred (uVrms) | <= 10 | 8.49 (all three within 8.490 to 8.495) | | | noise |
| psrr, input-referred at 1 kHz, worse of OUT and OUT - VREF (dB) | >= 60 | 109.8; 10 samples 108.7 to 112.3 | 107.9 | 109.6 | psrr |
| settle, largest OUT - VREF 1 to 4 ms after enable (mV) | <= 10 | 1.18; 10 samples 0.25 to 3.25 | 1.27 | 1.23 | function |
| i_active (uA), VDD + IBIAS | <= 20 (tt) | 11.42 | | | supply |
| i_powerdown (nA), VDD + IBIAS pin, analog blocks only | <= 100 (ff_hot) | | | 6.01 | supply |
| function_tt / function, gain after wake-up (dB) | 39.5 to 40.5 | 39.791 | 39.785 | 39.789 | function |
| pm_run (deg) | >= 45 | 91.9 | 91.9 | 91.9 | loop |
| pm_settle (deg) | >= 45 | 71.2 | 57.9 | 74.3 | loop |
| pm_ref (deg), unloaded and loaded, the worse | >= 45 | 90.1 | 90.2 | 91.0 | loop |
| inputs_at_ref, largest input - VREF (mV) | <= 10 | 1.18 | 1.27 | 1.14 | ac |
| sor_100k (stretch), worse of OUT and OUT - VREF (dB) | >= 35 | 55.2 | 52.5 | 56.3 | psrr |
| pr_tau (project row), R_PR Cf (s) | <= 1 | 0.38 | 0.46 | 0.68 | prres |
| frozen_noise (project row), estimate at OUT (mVrms) | <= 2.0 | 2.49 | 2.34 | 2.70 (missed) | noise |

Gain margins: no -180 deg crossing of any loop gain below 100 MHz (printed as 99 dB). The frozen
noise is an estimate from .noise (ngspice has no periodic noise analysis and its devices are silent
in transient): see `doc/datasheet.md`. Not yet built: the model (model_gain, dynamic_range), the
logic's bench and flow (seq_*, flow_*), the drawn core, the planted faults; all are in
`signoff/pending`, which CI prints. The verdict of that run is SIGNOFF OPEN: all that fails is on
the pending list. The whole run took 53 s on 8 cores (6.2 core-minutes); the function deck takes
about 7 s a run (review finding R10).

![wake-up](doc/function_tt.png)

## Commands

On a fresh Debian machine with the kit (`$PDK_ROOT/sky130A`), ngspice, Icarus Verilog and the
`signoff` command installed:

    .ci/setup && make run     # set-up, then the main job: the whole circuit at tt (wake-up and
                              # amplification), its figures, and build/run/function_tt.png
    .ci/setup && make test    # set-up, then the tests of the measurements (gulltail/ on tests/cases/)

`.ci/setup` installs what the project uses (apt: make, rsync; pip: numpy, pytest, matplotlib).
`make plots` rewrites the datasheet plots in `doc/`; `make check-seq-cosim` runs gt_seq alone
through d_cosim. CI (`.ci/run`) runs the set-up, builds everything from source (`make all`), runs
`make test`, runs `signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`.

## Sign-off

The project needs the `signoff` command (`signoff help`): it runs the benches in `benches/` at every
corner and holds each figure to the rows of `signoff/gulltail.limits.toml`, an exact copy of the
locked rows, which `signoff/gulltail.toml` includes. Only a last line of **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each with its
reason and best figure. Kind models does not check that the corners are present, that the blocks
are transistors, or that a post script's figure comes from a simulation: the decks instantiate the
transistor cells of `design/` and run at each corner that signoff sets, and each post script reads
only what its own deck wrote in that run.

## Repository

`design/` cells (one subcircuit a file), `rtl/` sequencer and its d_cosim wrapper, `benches/`
ngspice decks and their post scripts, `gulltail/` measurements (THD, gain from a sine, PSRR,
settling, loop margins, frozen noise) tested in `tests/` on `tests/cases/`, `signoff/`
configuration and pending list, `doc/` (datasheet, plots and their generator `doc/plots.py`,
`failures.md`, `review.md`), `Makefile`, `.ci/`.
