# Gull-Tail datasheet

Gull-Tail is a power-gated biopotential (ECG/EMG) amplifier macro for SKY130 (sky130A, 1.8 V
devices). You connect two electrodes, each through its 10 kOhm, and read
`OUT = VREF + 100 (ELP - ELN)` from 20 Hz to 2 kHz into your ADC's 2 pF sampling capacitor. It
draws 10.7 uA when awake and 25 nA in power-down, from 1.62 to 1.98 V and 0 to 70 C. Its
OTA returns the compensation capacitor from the output to the cascode node of the first stage's
NMOS load (indirect compensation), not to the second-stage gate. A wake-up sequencer
(SystemVerilog, `rtl/gt_seq.sv`) holds fast-settle switches across the gigaohm bias elements
while the circuit wakes, then lets them go slowly. A Verilog-A model (`model/gt_amp.va`, fitted
at each corner) stands in for the macro in your system simulations.

**Where the figures come from.** Each figure says whether it comes from the **extracted** OTA core
(`layout/gt_ota.py`, C-only extraction by Magic, every other block simulated from its schematic
with junction areas and estimated wire loads), from the **schematic** alone, from the **model**, or
from the **RTL** or the **gate netlist** of the sequencer, and names its run:

- *CI*: `signoff run signoff/gulltail.toml` of 2026-12-25 (kind models; ngspice 45 with the
  sky130A models). Every analog bench simulates the extracted OTA core.
- *corners-mismatch*: `make corners-mismatch` (10 samples at ss_cold and ff_hot_low), once,
  outside CI.
- *model-long*: `make model-long`: the model fitted afresh at each corner, then its long runs,
  outside CI.
- *plots*: `make plots`.

Corners: tt (27 C, 1.8 V); ss_cold (ss, 0 C, 1.62 V, res/cap high); ff_hot (ff, 70 C, 1.98 V,
res/cap low); ff_hot_low (ff, 70 C, 1.62 V, res/cap low). Mismatch: 10 fixed-seed samples at tt in
CI where a row asks for them.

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
| VREF | out | 7/18 VDD, filtered and buffered: 0.694 V (tt), 0.627 V (ss_cold), 0.759 V (ff_hot), 0.623 V (ff_hot_low) (CI, ac bench). You may convert OUT - VREF. |
| IBIAS | in | 1 uA from your reference; blocked in power-down (0.06 nA at ff_hot) |
| PD | in | 1.8 V logic, 1 = power-down; asynchronous reset of gt_seq |
| CLK32 | in | 32.768 kHz, 1.8 V logic; may run in power-down |
| READY | out | 1.8 V logic (a sky130_fd_sc_hd output); 1 from the 32nd CLK32 rising edge after PD falls, once the switches have opened |

## Modes and wake-up timing

- **Power-down (PD = 1):** bias, divider, follower and OTA off; OUT and VREF at VSS; gt_seq in
  reset, FS = 1, READY = 0.
- **Wake (PD falls):** FS holds the fast-settle switches closed for 16 CLK32 rising edges (457 to
  488 us, by where PD falls in the clock period): the MID filter, both inputs and the OTA (a
  follower then) settle.
- **Release:** FS falls; gt_ramp raises the switches' gate at ~6.5 mV/us (a current made from IBIAS
  into 4 pF), so the switches open over ~280 us, ending about 760 us after PD fell.
- **Run:** READY = 1 from the 32nd edge (945 to 977 us after PD falls); OUT within 10 mV of VREF
  from 1 ms after PD fell.
- PD during the wake restarts the count at once, and a PD pulse resets whatever its length (the
  RTL logic bench tries pulses from 2 ps). A stopped CLK32 holds FS and READY where they are (so
  FS = 1 and READY = 0 before the release) until it runs again.

![timing](timing_tt.png)

![wake-up](function_tt.png)

Both from *plots*: the function bench at tt, the whole circuit with gt_seq acting through d_cosim,
extracted OTA core.

## Electrical characteristics

Least and greatest over the four corners and, where the row has them, the 10 samples at tt (CI)
and at ss_cold and ff_hot_low (*corners-mismatch*). The corner at each end is named.

| figure | conditions | limit | least | greatest | source, run |
|---|---|---|---|---|---|
| gain, least 20 Hz to 2 kHz (dB) | electrodes through 10 kOhm, 2 pF on OUT | >= 39.5 | 39.70 (ss_cold sample) | 39.84 (ff_hot_low sample) | extracted, CI ac; corners-mismatch |
| gain, greatest 20 Hz to 2 kHz (dB) | as above | <= 40.5 | 39.94 (ff_hot_low sample) | 40.06 (ff_hot_low sample) | extracted, CI ac; corners-mismatch |
| gain after wake-up (dB) | 1 kHz, 2 mVpp burst 4 to 6 ms after PD falls | 39.5 to 40.5 | 39.932 (ss_cold) | 39.953 (ff_hot) | extracted, CI function |
| THD (dB) | 5 mVpp differential, 100 Hz | <= -54 | -65.3 (ss_cold) | -62.2 (ff_hot) | extracted, CI thd |
| input noise (uVrms) | 1 Hz to 1 kHz, .noise, 10 kOhm sources counted | <= 10 | 4.69 (ss_cold) | 4.98 (ff_hot) | extracted, CI noise |
| PSRR at 1 kHz, input-referred (dB) | worst of VDD and VSS ripple, on OUT and OUT - VREF, against VSS | >= 60 | 75.9 (ff_hot_low sample) | 110.1 (ss_cold sample) | extracted, CI psrr; corners-mismatch |
| of it, the VDD pin alone (dB) | OUT - VREF | | 110.0 (ff_hot) | 113.3 (tt) | extracted, CI psrr |
| supply to output at 100 kHz (dB, stretch) | worst of the four readings | >= 35 | 47.7 (ff_hot_low sample) | 53.3 (ff_hot) | extracted, CI psrr; corners-mismatch |
| CMRR at 50 Hz (dB, project) | 1 V on both electrodes through their 10 kOhm | >= 70 | 75.8 (ff_hot_low sample) | 113.6 (tt sample) | extracted, CI psrr; corners-mismatch |
| settle: OUT - VREF (mV) | 1 to 4 ms after PD falls, gt_seq acting | <= 10 | 0.03 (ss_cold sample) | 3.07 (ff_hot_low sample) | extracted, CI function (tt samples); corners-mismatch |
| active current (uA) | VDD pin + IBIAS pin, tt, gt_seq's gates included | <= 20 | 10.67 (tt) | | extracted OTA core, gates from the flow's netlist; CI supply |
| power-down current (nA) | VDD pin + IBIAS pin, ff_hot, every block and gt_seq's gates, CLK32 running | <= 100 | | 25.4 (ff_hot) | extracted OTA core, gates from the flow's netlist; CI supply |
| phase margin, amplifier loop, run (deg) | least over every unity crossing | >= 45 | 90.6 (all) | 90.6 | extracted, CI loop |
| phase margin, amplifier loop, settle (deg) | switches closed | >= 45 | 54.3 (ss_cold) | 68.7 (ff_hot) | extracted, CI loop |
| phase margin, reference follower (deg) | unloaded and loaded as in settle | >= 45 | 90.0 (tt) | 90.9 (ff_hot) | schematic, CI loop |
| phase margin, output-side booster loop (deg, project) | run and settle | >= 45 | 83.3 (ff_hot) | 87.2 (ss_cold) | extracted, CI loop |
| OTA inputs from VREF at the operating point (mV) | | <= 10 | 0.004 (ff_hot) | 0.015 (ss_cold) | extracted, CI ac |
| OUT - VREF and MID - RAW at the operating point (mV, project) | | <= 20 | 0.03 (tt sample) | 7.67 (ff_hot_low sample) | extracted, CI ac; corners-mismatch |
| R_PR Cf (s, project) | | <= 1 | 0.121 (ff_hot) | 0.170 (ss_cold) | schematic, CI prres |
| noise frozen at release, at OUT (mVrms, project, estimate) | from .noise (no periodic noise in ngspice) | <= 2.0 | 2.15 (ss_cold) | 2.55 (ff_hot): **missed** | extracted, CI noise |
| OTA open-loop gain, the core alone (dB, project) | | >= 80 | 101.3 (ff_hot_low) | 105.8 (ff_hot) | extracted, `signoff run signoff/gt_ota.toml` |
| model against transistors, 100 Hz gain (dB) | model fitted at the same corner | <= 0.2 | 0.003 (ff_hot) | 0.013 (tt) | model and extracted, CI model |
| model's in-band gain a0 (dB, project) | | 39.5 to 40.5 | 39.95 (ff_hot_low) | 40.03 (tt) | model, CI model |
| dynamic range (dB, stretch) | input at 1% THD (rms) over the input noise, 1 Hz to 1 kHz | >= 55 | 59.5 (ff_hot_low) | 61.3 (ff_hot) | model, CI model |
| logic bench failures | self-checking bench against a reference model | 0 | 0 | | RTL, CI seq |
| unknown outputs at or after reset | every flop from X and from random values | 0 | 0 | | RTL, CI seq |
| routing violations | the kit's stock OpenROAD flow, sky130hd | 0 | 0 | | gate netlist, CI flow |
| setup / hold slack, slow corner (ns) | ss, 100 C, 1.60 V Liberty; 5% derate | >= 0 | 15256.7 / 0.837 | | gate netlist with its SPEF, CI flow |
| setup / hold slack, fast corner (ns) | ff, -40 C, 1.95 V Liberty; 5% derate | >= 0 | 15258.0 / 0.188 | | gate netlist with its SPEF, CI flow |

The figures without "sample" are the nominal devices at each corner. Rows with samples are judged
in CI on the tt samples alone; the ss_cold and ff_hot_low samples were run once outside it. One
row misses: frozen_noise. It is an estimate, and its limit lies under the floor that kT/C of the
two 20 pF inputs sets (see "Noise frozen at release").

The function bench starts in power-down (PD = 1), where many nodes float. At ss_cold and in two
tt samples, ngspice reached that starting point only by its transient fallback (a note in CI's
sign-off). The bench then holds PD for 100 us before the wake-up it measures. It prints the input
errors just before the release (review case R7).

### Gain, noise and supply rejection

![gain at each corner](ac_corners.png)

From *plots*: the ac bench at each corner, extracted OTA core.

![input noise](noise.png)

Input-referred noise density from ELP, .noise on the extracted OTA core at each corner (the model
bench's own run, *model-long*), and the model's fitted density (dashed).

![rejection](psrr_tt.png)

From *plots*: the psrr bench at tt, extracted OTA core; each pin's ripple read on OUT and on
OUT - VREF, against the macro's VSS.

### Reading the VSS and common-mode figures

A ripple on the VSS pin with the electrodes at your board's ground is a common-mode input in
disguise, so the VSS readings track the CMRR. They are small differences of large numbers, and they
move with ngspice's settings: the same circuit read between 78 and 104 dB at 1 kHz when gmin went
from 1e-18 to 1e-15 or the solver from Sparse to KLU (the kit's charge model of a pseudo-resistor
element jumps by fF where its microvolt Vds changes sign; doc/failures.md, 21). The VDD readings
move by under 1 dB. Take the least reading over those variants, not the best.

## The model

`model/gt_amp.va` (Verilog-A for OpenVAF, continuous time only) stands in for the macro when you
simulate your system:

```
V(out) = V(vref) + clamp( y + a2 y^2 + a3 y^3 + Kdd(s) (V(vdd) - vdd0) + Kss(s) V(vss) )
y      = A(s) (V(inp, inn) + vn),   A(s) = a0 s/(s + wh) / (1 + s/(w0 qlp) + s^2/w0^2)
wh     = 2 pi (fh + fhfs g(V(fs)))       g: 0 to 1 about vfs (FS closes the high-pass)
K(s)   = (k0 + khf s/wp) / (1 + s/wp)    for each supply pin, read on OUT - VREF
vn     = white sw plus flicker kf/f, input-referred (a .noise source)
clamp  = the output's range, vlo to vhi about VREF, bending over vknee
V(vref) = V(vss) + vref0
```

Pins `inp inn out vref fs vdd vss`; the supply pins' ripple is taken against the simulator's
ground, where your electrodes are. Compile it with `openvaf model/gt_amp.va` and load it in
ngspice with `pre_osdi gt_amp.osdi`; the card is `.model NAME gt_amp a0=... fh=...`.

**How it is fitted.** The command bench `model` (`model/fit.py`, in CI at every corner) simulates
the macro on transistors through signoff's header and netlist, with the OTA core extracted. It runs
`model/blocks.sp` (the differential gain from 0.1 Hz to 1 MHz, 1 V on each supply pin, .noise
from ELP and the gain with FS = 1) and `benches/thd.sp` at 5, 10 and 30 mVpp and once 1.1 times
past the nearer limit of the output. From these runs it fits:

- the gain and poles, by least squares on 1/A(s);
- each supply gain (one pole, two gains);
- the noise as sw + kf/f from 10 Hz to 2 kHz;
- a2 and a3 from the harmonics at 5 and 10 mVpp;
- the range from the 30 mVpp run, and the knee from the last run.

It then compiles the model and runs it in ngspice. Nothing is kept between runs. Three
parameters are set, not fitted: the FS threshold vfs (0.9 V) and its width sfs (50 mV), which only
place the release within the gate ramp, and the output resistance rout (10 Ohm), which keeps OUT
a stiff source as the OTA's closed loop is.

**Parameters by corner** (*model-long*; CI fits the same at each run):

| parameter | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| a0, in-band gain (V/V) | 100.31 | 100.22 | 99.48 | 99.44 |
| fh, high-pass corner (Hz) | 1.096 | 0.826 | 1.495 | 1.445 |
| flp, low-pass w0/2pi (kHz) | 257 | 221 | 181 | 181 |
| qlp, its Q | 0.0360 | 0.0378 | 0.0561 | 0.0560 |
| fhfs, high-pass corner with FS = 1 (MHz) | 110 | 35 | 195 | 139 |
| a2 (1/V) | -9.65e-04 | -8.09e-04 | -1.42e-03 | -7.47e-04 |
| a3 (1/V^2) | 2.20e-03 | 6.52e-04 | -2.20e-03 | 3.06e-03 |
| vlo, lower limit of OUT - VREF (V) | -0.693 | -0.626 | -0.758 | -0.621 |
| vhi, upper limit (V) | 1.091 | 0.984 | 1.130 | 0.906 |
| vknee (mV) | 14.7 | 12.2 | 7.2 | 15.1 |
| vref0, VREF - VSS (V) | 0.6939 | 0.6268 | 0.7594 | 0.6230 |
| vdd0 (V) | 1.80 | 1.62 | 1.98 | 1.62 |
| kdd0, VDD pin, low frequency (V/V) | -2.01e-04 | -2.06e-04 | -2.89e-04 | -2.96e-04 |
| kddhf, VDD pin, high frequency (V/V) | -1.43e-03 | -1.12e-03 | -1.67e-03 | -1.25e-03 |
| fpdd (kHz) | 16.5 | 13.0 | 17.7 | 19.6 |
| kss0, VSS pin, low frequency (V/V) | 5.82e-04 | 1.12e-03 | -1.36e-02 | 3.49e-03 |
| ksshf, VSS pin, high frequency (V/V) | 1.34e-03 | 7.58e-04 | 1.53e-03 | 1.09e-03 |
| fpss (kHz) | 42.1 | 2.6 | 11.3 | 6.1 |
| sw, white (V^2/Hz) | 2.419e-15 | 2.079e-15 | 3.062e-15 | 3.075e-15 |
| kf, flicker (V^2) | 2.677e-12 | 2.597e-12 | 2.836e-12 | 2.839e-12 |

**Model against transistors** (the same runs):

| figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| 100 Hz gain, transistors / model (dB) | 40.039 / 40.026 | 40.027 / 40.018 | 39.950 / 39.953 | 39.947 / 39.949 |
| THD at 5 mVpp, transistors / model (dB) | -65.0 / -74.2 | -65.3 / -77.5 | -62.2 / -71.2 | -62.5 / -71.8 |
| THD at 10 mVpp (dB) | -67.0 / -69.4 | -72.0 / -72.8 | -67.8 / -67.9 | -63.2 / -68.1 |
| THD 1.1 times past the range (dB) | -31.8 / -31.5 | -31.2 / -31.8 | -31.3 / -31.5 | -31.1 / -31.0 |
| THD at 30 mVpp (dB) | -13.7 / -13.5 | -12.8 / -12.7 | -10.4 / -14.4 | -7.5 / -12.5 |
| PSRR at 1 kHz, VDD pin, OUT - VREF (dB) | 113.3 / 113.2 | 113.2 / 113.0 | 110.0 / 110.3 | 110.5 / 110.3 |
| PSRR at 1 kHz, VSS pin, OUT - VREF (dB) | 103.8 / 104.7 | 99.2 / 99.3 | 77.2 / 77.3 | 89.2 / 89.2 |
| input noise 1 Hz to 1 kHz (uVrms) | 4.81 / 4.60 | 4.71 / 4.50 | 5.01 / 4.78 | 5.01 / 4.78 |
| input at 1% THD (mVpp, model) | 14.2 | 12.8 | 15.7 | 12.8 |
| dynamic range (dB, model) | 60.7 | 60.1 | 61.3 | 59.5 |

Know its limits before you lean on it:

- At 5 mVpp the transistors' distortion comes mostly from the pseudo-resistors' current, which
  does not scale like a polynomial. The model reads 7 to 12 dB lower there. Near the 1% point, set
  by the output's range, it agrees within 0.6 dB.
- Driven far past the range, the transistor circuit moves its own DC (AC coupling), and the model
  does not. At 30 mVpp, ff corners, it reads up to 5 dB low.
- Below the high-pass corner, the model's input noise stays flat, where the transistors' rises.
  The model's 1 Hz to 1 kHz figure is 0.2 uV (4%) low.

The model's VREF is a clean level (vref0 above VSS), and its supply gains are of OUT - VREF. If
your ADC converts OUT against VSS, the model leaves out VREF's own ripple. The psrr bench's OUT
readings include it.

### THD against amplitude (model)

![THD against amplitude](model_thd.png)

*model-long*: 41 amplitudes from 1 to 40 mVpp at 100 Hz, at each corner's fit. The input at 1% THD
is 14.3 mVpp (tt), 13.0 (ss_cold), 15.8 (ff_hot) and 12.9 (ff_hot_low); OUT then swings 0.64 to
0.78 V peak about VREF.

### Wake-up with the input present (model)

What happens when you wake the macro with an electrode signal already there? The switches freeze
the electrodes' difference at the moment they open. The output then starts up to 100 times that
difference away from VREF and recovers with R_PR Cf. *model-long* releases FS at eight phases of
a 5 mVpp, 100 Hz input, over the gate ramp's 280 us. It reads OUT's offset from VREF as OUT - VREF
averaged over each period of the input.

| | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| offset within 10 mV after the release (s), worst phase | 0.47 | 0.62 | 0.34 | 0.35 |
| OUT - VREF, least / greatest after the release (V) | -0.493 / 0.493 | -0.495 / 0.494 | -0.486 / 0.485 | -0.486 / 0.486 |
| output's range vlo / vhi (V) | -0.693 / 1.091 | -0.626 / 0.984 | -0.758 / 1.130 | -0.621 / 0.906 |

The excursion stays inside the output's range at every corner, so nothing clips while the output
recovers. With a live 5 mVpp signal, wait 0.62 s after READY (ss_cold) before you trust the
baseline to 10 mV. With the electrodes quiet at the release, the function bench's 1 ms holds.

![wake-up with a live input](wake_signal.png)

### Long noise record (model)

*model-long* drives the model with 64 s of input noise shaped to sw + kf/f (numpy's default
generator, seed 7) and reads OUT - VREF over its gain, from 2 s on:

| | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| input noise in the record, 1 Hz to 1 kHz (uVrms) | 4.44 | 4.39 | 4.57 | 4.58 |
| the parameters' integral (uVrms) | 4.57 | 4.47 | 4.76 | 4.76 |
| largest peak-to-peak in any one second, 1 Hz to 1 kHz (uV) | 36.9 | 36.2 | 37.9 | 38.0 |

## The sequencer

`rtl/gt_seq.sv` is a 4-bit edge counter and two flags (6 flops). PD is its only reset, and it
acts asynchronously. The logic bench (`rtl/tb_gt_seq.sv`) checks it against a reference model
written apart from it:

- PD pulses from 2 ps to 7 periods, at 39 phases of the clock;
- PD releases within 40 ns of an edge;
- PD during the wake at every count from 0 to 35;
- CLK32 stopped high and low at every count;
- 1,500 random segments from a fixed seed.

A release within 10 ns of a rising edge may count that edge or lose it (15 or 16 periods). The
10 ns covers the kit's dfrtp_1 recovery and removal times: at most 4.4 ns in its Liberty at ss,
-40 C, 1.60 V.

The reset test (`rtl/tb_gt_seq_reset.sv`) starts every flop at X and at random values, with CLK32
running and stopped, and asserts PD. CI's seq bench gives 581,083 checks, failures 0 and
unknown_outputs 0 (RTL, Icarus).

The flow (`flow/run.sh`) takes gt_seq through the kit's stock OpenROAD flow for sky130hd, with
CORNERS = slow fast and a 5% derate. In CI it routes with no violation. The slack is 15256.7 ns
setup and 0.837 ns hold at the slow corner, and 15258.0 ns and 0.188 ns at the fast one. Each
corner is timed alone by OpenSTA on the final netlist and its SPEF. The design is 24 cells on a
40 x 40 um die. PD is taken as asynchronous to CLK32, with half a period of input delay, since
gt_seq tolerates a release anywhere in the period. The flow's final gate netlist, as the kit's
standard-cell SPICE, sits in the supply bench on the macro's VDD, with CLK32 running, and drives
FS. The power-down figure above counts its gates.

## Crossings the corners do not cover

Run once, outside CI, with a scratch copy of the configuration whose limits file had four more
corners (the names below), each bench as `signoff sim signoff/gulltail.toml BENCH --corner C
--samples 0`, extracted OTA core, on 2026-12-25. Every row of the specification holds at each.

| crossing | gain least / greatest (dB) | THD (dB) | noise (uVrms) | PSRR 1 kHz / SOR 100 kHz (dB) | CMRR 50 Hz (dB) | PM run / settle / ref / boost (deg) | settle (mV) | R_PR Cf (s) | i_active (uA) / i_pd (nA), analog blocks |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hi: ss, 0 C, 1.98 V | 39.756 / 40.032 | -66.7 | 4.69 | 104.4 / 52.6 | 107.6 | 90.6 / 65.0 / 90.1 / 87.1 | 0.14 | 0.162 | 10.44 / 0.04 |
| ss_cold_rclow: ss, 0 C, 1.62 V, res/cap low | 39.847 / 40.040 | -62.9 | 4.72 | 99.5 / 52.3 | 102.2 | 90.6 / 52.6 / 89.8 / 87.6 | 0.12 | 0.170 | 10.48 / 0.01 |
| ff_hot_rchigh: ff, 70 C, 1.98 V, res/cap high | 39.699 / 39.961 | -64.4 | 4.95 | 79.4 / 52.9 | 79.4 | 90.6 / 70.7 / 91.3 / 84.9 | 0.08 | 0.121 | 10.83 / 5.94 |
| ff_hot_low_rchigh: ff, 70 C, 1.62 V, res/cap high | 39.693 / 39.958 | -64.8 | 4.95 | 82.4 / 52.6 | 82.3 | 90.6 / 67.8 / 91.3 / 86.3 | 0.07 | 0.125 | 10.62 / 4.21 |

The least gain at ff_hot_low_rchigh keeps 0.19 dB of margin, just under the 0.2 dB that the
design keeps at the four corners. These runs came before gt_seq's gates were in the supply bench,
so their i_pd counts the analog blocks and the IBIAS pin alone.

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

## Power-down current

In power-down, CI's supply bench reads 25.4 nA at ff_hot (VDD pin plus IBIAS pin; 6.6 nA at tt).
The bench runs the extracted OTA core and every other block from its schematic. gt_seq's gates
sit on the macro's VDD, as the flow's final netlist in the kit's standard-cell SPICE, with CLK32
running. A run of the gates alone at ff_hot, outside CI, split their 19 nA:

- about 17 nA from the clock switching;
- 1.7 to 1.9 nA of leakage with the clock stopped.

The analog blocks and the IBIAS pin take the other 6 nA.

The kit's Liberty gives these cells about 20 times more leakage at ff, 100 C, 1.95 V than its
SPICE models do there (454 nW against 21 to 24 nW). The cells' SPICE has no junction areas, but
adding estimated ones moved the gates' leakage by under 1% at ff_hot. If the Liberty figure is the
true one, the gates leak about 35 nA at 70 C, and the total is about 60 nA, still inside 100 nA.
If you need a lower figure, gate CLK32 with PD outside the macro: that takes out the 17 nA of
switching.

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
  pseudo-resistor biases ~0.2 uA: 10.67 uA measured with gt_seq's gates (CI, supply bench).

## Integration notes

- **Supply ramp.** Hold PD at 1 while VDD ramps: gt_seq resets on PD alone. A flop left at random
  with PD low could open the switches at once, and the inputs would then recover through R_PR over
  seconds (ff_hot) to hours (ss_cold) (review case R6).
- **CLK32.** 32.768 kHz at 1.8 V logic. It may run in power-down (its switching is most of the
  power-down current above). It may stop while awake: FS and READY then hold until it runs again.
  PD may fall at any phase of the clock. A fall within 10 ns of a rising edge may lose that edge,
  and the release then comes one period early.
- **READY.** A standard-cell output, synchronous to CLK32. Read it through your synchroniser, and
  do not convert before it rises. With a live electrode signal at the release, also wait for the
  offset to recover (0.62 s to 10 mV at ss_cold; "Wake-up with the input present").
- **VREF.** You may use it as your ADC's reference input, and it may drive a second channel's
  non-inverting network: the follower is stable from no load to 2 x 20 pF (pm_ref). Do not load
  it with DC current. Its VDD ripple at 1 kHz is in the psrr bench's OUT reading; convert
  OUT - VREF to reject it.
- **IBIAS.** 1 uA from your reference. It is blocked in power-down (0.06 nA at ff_hot).
- **IB_SPARE.** 0.5 uA, for the second channel's OTA.
- **OUT.** Drives your ADC's 2 pF sampling capacitor. It is pulled to VSS in power-down. Its
  linear range about VREF is vlo to vhi in the model's table (-0.62 V at the nearest corner).
- **The model.** Fitted per corner by `signoff sim signoff/gulltail.toml model --corner C`, which
  leaves params.json and gt_amp.osdi in its run folder. See "The model" for its card and its
  limits.
