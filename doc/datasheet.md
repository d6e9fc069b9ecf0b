# Gull-Tail datasheet

Gull-Tail is a power-gated biopotential (ECG/EMG) amplifier macro for SKY130 (sky130A, 1.8 V
devices). You connect two electrodes, each through its 10 kOhm, and read
`OUT = VREF + 100 (ELP - ELN)` from 20 Hz to 2 kHz into your ADC's 2 pF sampling capacitor. Its OTA
returns the compensation capacitor from the output to the cascode node of the first stage's NMOS
load (indirect compensation), not to the second-stage gate.

Where the figures come from. Unless a line names another run, every figure on this page comes
from `signoff run signoff/gulltail.toml` of 2026-12-25 (CI's sign-off) with the **OTA core drawn
and extracted** (`layout/gt_ota.py`, C-only extraction by Magic) and every other block simulated
from its **schematic** (junction areas and estimated wire loads). No figure here comes from a model.
Corners: tt (27 C, 1.8 V); ss_cold (ss, 0 C, 1.62 V, res/cap high); ff_hot (ff, 70 C, 1.98 V,
res/cap low); ff_hot_low (ff, 70 C, 1.62 V, res/cap low). Mismatch: 10 fixed-seed samples at tt
where a row asks for them; at ss_cold and ff_hot_low once, outside CI (`make corners-mismatch`).

## Block diagram

```
ELN -[10k]-||Cin 20p-+---------------------------------------- INN --|-\
                     +-- Cf 200f ----------+                          |  >- gt_ota -- OA --+-- OUT
                     +-- gt_pr (ga | gb) --+-- FB (OUT side)    INP --|+/   cn --||Cc 5p--+   2 pF (ADC)
                     +-- gt_fs (T) --------+
ELP -[10k]-||Cin 20p-+---------------------------------------- INP
                     +-- Cg 200f -- VSS
                     +-- gt_pr (ga | ga) --------- VREF
                     +-- gt_fs (T) --------------- VREF
VDD -gt_div- RAW -[gt_pr || gt_fs]- MID =Cmid 10p -gt_buf- VREF (to the ADC too)
IBIAS 1 uA -gt_bias- IB_OTA 0.5u, IB_BUF 0.5u, IB_SPARE 0.5u, IB_FS 0.1u -gt_ramp- switch gate FSG
                                                  IB_PR 0.1u -gt_prb- ga = VREF - Vb, gb = OUT - Vb
CLK32, PD -gt_seq (SystemVerilog)- FS (1 = switches closed), READY       PD: every analog block
```

## Pins

| pin | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C. **Hold PD at 1 while VDD ramps**: gt_seq resets on PD alone. |
| ELP, ELN | in | electrodes through 10 kOhm each; DC anywhere in 0.3 to 1.5 V (blocked by 20 pF MiM) |
| OUT | out | VREF + 100 (ELP - ELN), for a 2 pF MiM sampling load; pulled to VSS in power-down |
| VREF | out | 7/18 VDD filtered and buffered: 0.694 V (tt), 0.627 V (ss_cold), 0.759 V (ff_hot), 0.623 V (ff_hot_low) (ac bench); you may convert OUT - VREF |
| IBIAS | in | 1 uA from your reference; blocked in power-down (0.06 nA at ff_hot) |
| PD | in | 1.8 V logic, 1 = power-down |
| CLK32 | in | 32.768 kHz; may run in power-down |
| READY | out | 1 from the 32nd CLK32 rising edge after PD falls, once the switches have opened |

## Modes and wake-up

- **Power-down (PD = 1):** bias, divider, follower and OTA off; OUT and VREF at VSS; FS = 1.
- **Wake (PD falls):** FS holds the fast-settle switches closed for 16 CLK32 edges (457 to 488 us):
  the MID filter, both inputs and the OTA (a follower then) settle.
- **Release:** FS falls; gt_ramp raises the switches' gate at ~6.5 mV/us (a current made from IBIAS
  into 4 pF), so the switches open over ~280 us, ending about 760 us after PD fell.
- **Run:** READY = 1; OUT within 10 mV of VREF from 1 ms after PD fell.

![wake-up](function_tt.png)

`make plots` (doc/plots.py), function bench at tt, extracted OTA core.

## Electrical characteristics

| figure | limit | tt | ss_cold | ff_hot | ff_hot_low | bench |
|---|---|---|---|---|---|---|
| gain, least 20 Hz to 2 kHz (dB) | >= 39.5 | 39.798; 10 samples 39.76 to 39.82 | 39.753; samples 39.70 to 39.79 | 39.798 | 39.792; samples 39.79 to 39.84 | ac |
| gain, greatest 20 Hz to 2 kHz (dB) | <= 40.5 | 40.043; samples 39.96 to 40.05 | 40.030; samples 39.97 to 40.04 | 39.951 | 39.947; samples 39.94 to 40.06 | ac |
| THD, 5 mVpp 100 Hz (dB) | <= -54 | -65.0 | -65.3 | -62.2 | -62.5 | thd |
| input noise, 1 Hz to 1 kHz (uVrms) | <= 10 | 4.79 | 4.69 | 4.98 | 4.98 | noise |
| PSRR at 1 kHz, input-referred, worst of VDD and VSS pins on OUT and OUT - VREF (dB) | >= 60 | 103.8; samples 78.1 to 103.9 | 99.2; samples 79.4 to 110.1 | 77.0 | 89.2; samples 75.9 to 103.1 | psrr |
| of it, the VDD pin alone (dB) | | 113.3 | 113.2 | 110.0 | 110.5 | psrr |
| supply to output at 100 kHz, worst of the four (dB) | >= 35 (stretch) | 52.1 | 52.2 | 53.3 | 50.7; samples >= 47.7 | psrr |
| CMRR at 50 Hz, 1 V on both electrodes (dB) | >= 70 (project) | 107.1; samples 81.4 to 113.6 | 101.1; samples >= 85.2 | 77.0 | 90.0; samples >= 75.8 | psrr |
| OUT - VREF from 1 to 4 ms after PD falls (mV) | <= 10 | samples 0.04 to 2.33 | samples 0.03 to 2.15 | | samples 0.18 to 3.07 | function |
| gain after wake-up, 1 kHz burst (dB) | 39.5 to 40.5 | 39.944 | 39.932 | 39.953 | 39.949 | function |
| active current, VDD + IBIAS (uA) | <= 20 (tt) | 10.66 | | | | supply |
| power-down current, VDD + IBIAS, analog blocks (nA) | <= 100 (ff_hot) | | | 5.94 | | supply |
| phase margin, run / settle / reference / booster (deg) | >= 45 | 90.6 / 65.8 / 90.0 / 86.5 | 90.6 / 54.3 / 90.2 / 87.2 | 90.6 / 68.7 / 90.9 / 83.3 | 90.6 / 65.8 / 90.9 / 84.9 | loop |
| OTA inputs from VREF at the operating point (mV) | <= 10 | 0.009 | 0.015 | 0.004 | 0.006 | ac |
| abs(OUT - VREF), abs(MID - RAW) at the operating point (mV) | <= 20 (project) | samples 0.03 to 2.44 | samples 0.03 to 2.45 | | samples 0.10 to 7.67 | ac |
| R_PR Cf (s) | <= 1 (project) | 0.145 | 0.170 | 0.121 | 0.125 | prres |
| OTA open-loop gain, the core alone (dB) | >= 80 (project) | 105.1 | 104.0 | 105.8 | 101.3 | ota_a0 (signoff/gt_ota.toml) |

The ss_cold and ff_hot_low samples come from `make corners-mismatch` (once, outside CI). Rows with
samples in CI are judged on the tt samples only; the corner columns without "samples" are the
nominal devices (`signoff sim signoff/gulltail.toml ac psrr --corner C --samples 0`). The power-down
figure does not yet count gt_seq's gates (listed in signoff/pending).

![gain](ac_tt.png)

![rejection](psrr_tt.png)

Both by `make plots`, ac and psrr benches at tt, extracted OTA core.

### Reading the VSS and common-mode figures

A ripple on the VSS pin with the electrodes at your board's ground is a common-mode input in
disguise, so the VSS readings track the CMRR. They are small differences of large numbers, and they
move with ngspice's settings: the same circuit read between 78 and 104 dB at 1 kHz when gmin went
from 1e-18 to 1e-15 or the solver from Sparse to KLU (the kit's charge model of a pseudo-resistor
element jumps by fF where its microvolt Vds changes sign; doc/failures.md, 21). The VDD readings
move by under 1 dB. Take the least reading over those variants, not the best.

## Crossings the corners do not cover

Run once, outside CI, with a scratch copy of the configuration whose limits file had four more
corners (the names below), each bench as `signoff sim signoff/gulltail.toml BENCH --corner C
--samples 0`, extracted OTA core, on 2026-12-25. Every row of the specification holds at each.

| crossing | gain least / greatest (dB) | THD (dB) | noise (uVrms) | PSRR 1 kHz / SOR 100 kHz (dB) | CMRR 50 Hz (dB) | PM run / settle / ref / boost (deg) | settle (mV) | R_PR Cf (s) | i_active (uA) / i_pd (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hi: ss, 0 C, 1.98 V | 39.756 / 40.032 | -66.7 | 4.69 | 104.4 / 52.6 | 107.6 | 90.6 / 65.0 / 90.1 / 87.1 | 0.14 | 0.162 | 10.44 / 0.04 |
| ss_cold_rclow: ss, 0 C, 1.62 V, res/cap low | 39.847 / 40.040 | -62.9 | 4.72 | 99.5 / 52.3 | 102.2 | 90.6 / 52.6 / 89.8 / 87.6 | 0.12 | 0.170 | 10.48 / 0.01 |
| ff_hot_rchigh: ff, 70 C, 1.98 V, res/cap high | 39.699 / 39.961 | -64.4 | 4.95 | 79.4 / 52.9 | 79.4 | 90.6 / 70.7 / 91.3 / 84.9 | 0.08 | 0.121 | 10.83 / 5.94 |
| ff_hot_low_rchigh: ff, 70 C, 1.62 V, res/cap high | 39.693 / 39.958 | -64.8 | 4.95 | 82.4 / 52.6 | 82.3 | 90.6 / 67.8 / 91.3 / 86.3 | 0.07 | 0.125 | 10.62 / 4.21 |

The least gain at ff_hot_low_rchigh keeps 0.19 dB of margin, just under the 0.2 dB that the
design keeps at the four corners.

## Offset and the gigaohm nodes

The OTA's offset (sigma ~0.8 mV over the samples) sits on INN; the junctions on INN conduct to VREF,
so at DC a current flows through the pseudo-resistor and OUT - VREF is the offset times
(1 + G_j R_PR). At 27 C that factor is ~1.0; at 70 C it is 3.2 (3 mV in series with the OTA's
input gives 9.7 mV at OUT at ff_hot; a scratch copy of the ac bench with the OTA schematic). With
that offset the THD at ff_hot is -57.4 dB (the same copy of the thd bench). A three-second run from the wake-up at ff_hot (`make wake-long`, 10
samples, extracted OTA core) ends within 0.23 mV of the operating point in every sample (the
worst sample: -7.49 mV at the operating point, -7.71 mV after 3 s). MID sits within 0.1 mV of
RAW. The factor above 1 is listed as open (signoff/pending, gj_rpr).

## Noise frozen at release (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the settle
row's transient cannot show the noise that opening the switches freezes on the two 20 pF inputs.
The noise bench estimates it from .noise (gulltail/frozen.py): the spectrum of the differential
voltage on the two Cin with the switches closed, through one pole at the release (the time a
switch's resistance takes to grow one e-fold, from a transient of gt_ramp) and through the settle
window, plus kT/Cin for each switch.

| | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| frozen at OUT, soft release (mVrms, estimate) | 2.31 | 2.15 | 2.55 | 2.54 |

Of it, kT/C of the two inputs alone is 2.03 (27 C) to 2.17 mVrms (70 C), so the project row of
2.0 mVrms (the 10 mV window less 3 mV of offset and 1 mV of injection, at 3 sigma) is missed
whatever the release; it stays listed.

**Chance of a wake-up outside 10 mV (estimate).** Take each sample's settle error d (function
bench, the largest abs(OUT - VREF) from 1 to 4 ms) as a fixed offset and add the frozen noise as a
Gaussian of the sigma above; the chance that the sum leaves 10 mV is
Q((10 - d)/sigma) + Q((10 + d)/sigma). Averaged over the 10 samples it is 1.2e-4 at tt (worst
sample 4.5e-4), 4.1e-5 at ss_cold (1.3e-4) and 9.1e-4 at ff_hot_low (3.2e-3). This is an
estimate: the frozen noise is a .noise estimate, and ten samples do not reach the tails.

## Layout

![layout](gt_ota_layout.png)

The OTA core as drawn by `layout/gt_ota.py` (`make layout`), 70.0 x 127.2 um (8909 um^2):
`signoff run signoff/gt_ota.toml` finds no DRC error in KLayout or Magic and an LVS match (35
devices, 10 ports). The input pair is a 2 x 4 common centroid (ABBA / BAAB) with dummies, its two
inputs and two drains routed as mirror images (each input's extracted capacitance to every other
node class within 0.11 fF of the other's); the mirror and its cascodes are interdigitated with
dummies; every group sits in its own tap ring. The MiM capacitors (Cin, Cf, Cg, Cc) stay at the
channel level and are simulated from the schematic.

## Design notes

- **Gain.** Cin : Cf : Cg = 100 : 1 : 1 units of 200 fF; Cg = Cf makes both inputs equal dividers,
  so each electrode sees a gain of 100 and the switches' charge injection cancels to first order.
  The loop gain at 2 kHz (beta ~ 1/106, GBW ~ 1 MHz with Cc 5 pF) leaves ~0.2 dB at 2 kHz; the
  high-pass corner 1/(2 pi R_PR Cf) is under 1.4 Hz.
- **OTA.** A pfet_01v8_lvt pair (4 x 25/2 a side) with lvt cascodes whose gate follows the tail
  node through an lvt diode, so a common-mode input does not move the pair's Vsd (CMRR); an lvt
  NMOS mirror 24/8 with regulated cascodes, so cn is low-impedance for Cc; an lvt second stage
  sized so that o1 sits where the mirror's diode does. PMOS sources are self-cascode units from the
  0.5 uA IB_OTA. One channel's OTA draws 7.6 uA at tt, so two channels stay under 20 uA.
- **Pseudo-resistor.** Four pfet_01v8 1/4 in series, mirrored about the middle, gates at a
  replica's Vsg (gt_prb): R_PR 0.60 (ff_hot) to 0.85 Tohm (ss_cold). The replica current rises with
  temperature (a lvt-to-standard NMOS mirror), so R_PR falls where the junctions leak most.
- **T-switch.** Two lvt 6/0.35 in one well on the middle node, clamped to VREF while open, so no
  junction on a gigaohm node is biased; the gigaohm side is an inner diffusion strip.
- **Reference.** 7/18 VDD from eighteen equal res_high_po units, filtered by a pseudo-resistor and
  10 pF (wells on RAW, so MID sits at RAW) and buffered by a PMOS-input follower.
- **Current budget (tt).** OTA 7.6 uA, follower 1 uA, divider 1 uA, IBIAS 1 uA, ramp and
  pseudo-resistor biases ~0.2 uA: 10.66 uA measured (supply bench).

## Integration notes

- Hold PD at 1 while VDD ramps; gt_seq is reset by PD alone.
- CLK32 may run in power-down; READY rises once the switches have opened.
- VREF may drive your ADC's reference input and a second channel's non-inverting network
  (the follower is stable from no load to 2 x 20 pF, pm_ref); do not load it with DC current.
- IB_SPARE (0.5 uA) is for the second channel's OTA.
