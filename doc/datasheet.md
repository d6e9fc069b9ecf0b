# Gull-Tail datasheet (first cut, schematic)

Power-gated biopotential amplifier macro, SKY130 (sky130A), 1.8 V devices. One channel:
`OUT = VREF + 100 (ELP - ELN)` from 20 Hz to 2 kHz, indirect (cascode-node) compensation.

Every figure on this page comes from `signoff run signoff/gulltail.toml` of 2026-12-25 on the
**schematic** of the whole macro (no layout drawn, so none is from an extracted layout, and none
from a model), unless the line names another run. Corners: tt (27 C, 1.8 V), ss_cold (ss, 0 C,
1.62 V, res/cap high), ff_hot (ff, 70 C, 1.98 V, res/cap low).

## Pins

| pin | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C. **PD must be 1 while VDD ramps**: gt_seq resets on PD alone. |
| ELP, ELN | in | electrodes through 10 kOhm each; DC anywhere in 0.3 to 1.5 V (blocked by 20 pF MiM) |
| OUT | out | VREF + 100 (ELP - ELN); for a 2 pF MiM sampling load; pulled to VSS in power-down |
| VREF | out | 7/18 VDD filtered (< 0.01 Hz) and buffered: 0.693 V (tt), 0.627 V (ss_cold), 0.735 V (ff_hot) |
| IBIAS | in | 1 uA from the MCU's reference; blocked in power-down (0.06 nA at ff_hot) |
| PD | in | 1.8 V logic, 1 = power-down |
| CLK32 | in | 32.768 kHz, may run in power-down |
| READY | out | 1 from the 32nd CLK32 rising edge after PD falls (945 to 977 us), after the switches have opened |

## Modes

- **Power-down (PD = 1):** bias, divider, follower and OTA off, OUT and VREF at VSS, FS = 1.
- **Wake (PD falls):** FS holds the fast-settle switches closed for 16 CLK32 edges (457 to 488 us):
  the MID filter, both inputs and the OTA follower settle.
- **Release:** FS falls; gt_ramp raises the switches' gate at ~6.5 mV/us (a current made from IBIAS
  into 4 pF), so they open over ~280 us, ending about 760 us after enable.
- **Run:** READY = 1; OUT within 10 mV of VREF from 1 ms after enable.

## Figures

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain, 20 Hz to 2 kHz (dB) | 39.5 to 40.5 | 39.643 to 39.787 | 39.633 to 39.807 | 39.647 to 39.769 |
| gain after wake-up, 1 kHz burst (dB) | 39.5 to 40.5 | 39.791 | 39.785 | 39.789 |
| gain at 2 Hz (dB) | | 39.51 | 39.64 | 39.69 |
| THD, 5 mVpp 100 Hz (dB) | <= -54 | -60.9 | -60.6 | -59.9 |
| input noise, 1 Hz to 1 kHz (uVrms) | <= 10 | 8.49 | 8.49 | 8.49 |
| PSRR at 1 kHz, input-referred, worse of OUT and OUT - VREF (dB) | >= 60 | 109.8 | 107.9 | 109.6 |
| supply to output at 100 kHz, the worse (dB) | >= 35 (stretch) | 55.2 | 52.5 | 56.3 |
| OUT - VREF from 1 to 4 ms after enable (mV) | <= 10 | 1.18 (10 samples: <= 3.25) | 1.27 | 1.23 |
| phase margin, run / settle / reference (deg) | >= 45 | 91.9 / 71.2 / 90.1 | 91.9 / 57.9 / 90.2 | 91.9 / 74.3 / 91.0 |
| OTA inputs from VREF at the operating point (mV) | <= 10 | 1.18 | 1.27 | 1.14 |
| OUT - VREF at the operating point, steady state (mV) | | 1.4 | 1.3 | 24.7 |
| active current, VDD + IBIAS (uA) | <= 20 (tt) | 11.42 | | 11.73 |
| power-down current, VDD + IBIAS, analog blocks (nA) | <= 100 (ff_hot) | 0.07 | | 6.01 |
| pseudo-resistor R_PR (Tohm) and R_PR Cf (s) | R_PR Cf <= 1 | 1.89, 0.38 | 2.31, 0.46 | 3.39, 0.68 |

The steady-state OUT - VREF at ff_hot (24.7 mV) matches a net ~7 fA into the INN node (junction
leakage) times R_PR (3.4 Tohm); it builds up over seconds (R_PR Cf), after the settle window. The power-down figure
does not yet count gt_seq's gates (the logic's flow is not built; budget <= 30 nA plus CLK32).

## Noise frozen at release (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the settle row's
transient cannot show the noise that opening the switches freezes on the two 20 pF input
capacitors. The noise bench estimates it from .noise (see `gulltail/frozen.py`): the spectrum of
the differential voltage on the two Cin with the switches closed, through one pole at the release
(t_e, the time a switch's resistance takes to grow one e-fold: 6.5 / 8.3 / 5.4 us from a transient
of gt_ramp at tt / ss_cold / ff_hot) and through the settle window, plus kT/Cin for each switch:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| frozen at OUT, soft release (mVrms, estimate) | 2.49 | 2.34 | 2.70 |
| frozen at OUT, hard release (mVrms, estimate, unfiltered to 100 MHz) | 5.87 | 4.92 | 6.99 |

Of it, kT/C of the two inputs is 2.03 (27 C) to 2.17 mVrms (70 C). Against the 10 mV window less
3 mV offset and 1 mV injection, 3 sigma of the frozen noise should stay within 6 mV (2.0 mVrms):
this is missed (project row frozen_noise, pending).

## Noise contributions (ff_hot, 1 Hz to 1 kHz, input-referred)

From the noise bench (each source's total): OTA 8.47 uVrms, of which the NMOS mirror devices
5.35 and 5.24, the input pair 2.73 and 2.72, the second stage 0.84; electrode resistors 0.62;
pseudo-resistors 0.11 each. The mirror is over its 3.5 uVrms share (pending noise_share).
The res_high_po resistors (divider, OTA bias) appear with thermal noise in these totals; the kit
gives them no 1/f term.

## Plots

![gain](ac_tt.png)

![wake-up](function_tt.png)

Both made by `make plots` (doc/plots.py) from the ac and function benches at tt, schematic.

## Current budget (tt, design values)

OTA ~8.5 uA (tail 4, second stage 3, boosters 0.5, bias leg 1), follower 1 uA (tail and mirror
diode), divider 1 uA, IBIAS 1 uA, ramp and pseudo-resistor biases ~0.23 uA: ~11.7 uA by design;
measured 11.42 uA (VDD + IBIAS) at tt, supply bench.
