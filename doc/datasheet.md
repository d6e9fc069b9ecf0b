# Gull-Tail datasheet

Gull-Tail is a power-gated biopotential (ECG/EMG) amplifier macro for SKY130 (sky130A, 1.8 V
devices) with two channels that share one reference. On each channel you connect two electrodes,
each through its 10 kOhm, and read `OUTn = VREF + 100 (ELPn - ELNn)` from 20 Hz to 2 kHz into your
ADC's 2 pF sampling capacitor. The macro draws 17.76 uA when awake (both channels, fast restore on)
and a few nA to tens of nA in power-down (the table below), from 1.62 to 1.98 V and 0 to 70 C. Its OTA returns the compensation capacitor from
the output to the cascode node of the first stage's NMOS load (indirect compensation), not to the
second-stage gate. A wake-up sequencer (SystemVerilog, `rtl/gt_seq.sv`) holds fast-settle switches
across the gigaohm bias elements while the circuit wakes, then lets them go slowly, and with fast
restore on it brings back, within a millisecond, a channel that an electrode step has
railed, without touching the other channel (see "Fast restore"). A Verilog-A
model of one channel (`model/gt_amp.va`, fitted at each corner) stands in for a channel in your
system simulations.

**Where the figures come from.** Each figure says whether it comes from the **extracted** OTA core
(`layout/gt_ota.py`, C-only extraction by Magic, in both channels; every other block simulated from
its schematic with junction areas and estimated wire loads), from the **schematic** alone, from
the **model**, or from the **RTL** or the **gate netlist** of the sequencer, and names its run:

- *CI*: `signoff run signoff/gulltail.toml` of 2026-12-25 (kind models; ngspice 45 with the
  sky130A models), on the two-channel macro with fast restore. Every analog bench simulates the
  extracted OTA core.
- *corners-mismatch*: `make corners-mismatch` (10 samples at ss_cold and ff_hot_low), once,
  outside CI.
- *model-long*: `make model-long`: the model fitted afresh at each corner, then its long runs,
  outside CI.
- *recovery-long*, *wake-long*, *miller-compare*: the make targets of those names, once, outside
  CI.
- *plots*: `make plots`.

The runs outside CI (*corners-mismatch*, *model-long*, *recovery-long*, *wake-long*,
*miller-compare*, the crossings and the offset runs) were made on the two-channel macro before
fast restore (before the window comparators, the restore followers, the switches' clamp to the
restore node and the ramp a channel) and have not been run again on the macro as it now is; each
section that quotes them says so. The CI figures are of the macro as it now is.

Corners: tt (27 C, 1.8 V); ss_cold (ss, 0 C, 1.62 V, res/cap high); ff_hot (ff, 70 C, 1.98 V,
res/cap low); ff_hot_low (ff, 70 C, 1.62 V, res/cap low). Mismatch: 10 fixed-seed samples at tt in
CI where a row asks for them, drawn for every device, so the two channels differ. Every figure
below is the worse channel's unless it names a channel; the benches print each channel's beside
it.

## Block diagram

```
             one channel (gt_chan), twice: channel 1 and channel 2
ELN -[10k]-||Cin 20p-+---------------------------------------- INN --|-\
                     +-- Cf 200f ----------+                          |  >- gt_ota -- OA --+-- OUTn
                     +-- gt_pr (ga | gb) --+-- FB (OUT side)    INP --|+/   cn --||Cc 5p--+   2 pF (ADC)
                     +-- gt_fs (T) --------+ (clamp to RRn)              XLIM (OUT limiter)
ELP -[10k]-||Cin 20p-+---------------------------------------- INP
                     +-- Cg 200f -- VSS
                     +-- gt_pr (ga | ga) --------- VREF
                     +-- gt_fs (T) --------------- RRn (restore follower in gt_ovr)
             shared by both channels
VDD -gt_div- RAW -[gt_pr || gt_fs]- MID =Cmid 10p -gt_buf- VREF (to the ADC too)
            (taps th, tl for the windows)
IBIAS 1 uA -gt_bias- IB_OTA1 0.5u, IB_OTA2 0.5u, IB_BUF 0.5u, IB_FS 0.1u -gt_ramp- FSG (MID),
                     FSG1, FSG2 (each channel's switches: FS or RSn)
                     IB_PR 0.1u -gt_prb- ga = VREF - Vb, gb1 = OUT1 - Vb, gb2 = OUT2 - Vb,
                                         kc = VREF + Vgs(1 nA) (the switches' clamps)
                     IB_OVRn 23n -gt_ovr (one a channel)- OVRn (window), RRn (VREF's copy)
CLK32, PD, FR, OVR1, OVR2 -gt_seq (SystemVerilog)- FS, RS1, RS2, (BST1, BST2), READY1, READY2
                                                                  PD: every analog block
```

## Pins

| pin | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C. **Hold PD at 1 while VDD ramps**: gt_seq resets on PD alone. |
| ELP1, ELN1, ELP2, ELN2 | in | the electrodes of channels 1 and 2, through 10 kOhm each; DC anywhere in 0.3 to 1.5 V (blocked by 20 pF MiM) |
| OUT1, OUT2 | out | VREF + 100 (ELPn - ELNn), each for a 2 pF MiM sampling load; pulled to VSS in power-down |
| VREF | out | 7/18 VDD, filtered and buffered, common to both channels: 0.695 V (tt), 0.628 V (ss_cold), 0.761 V (ff_hot), 0.625 V (ff_hot_low) (CI, ac bench). You may convert OUTn - VREF. |
| IBIAS | in | 1 uA from your reference; blocked in power-down (0.06 nA at ff_hot) |
| PD | in | 1.8 V logic, 1 = power-down; asynchronous reset of gt_seq |
| CLK32 | in | 32.768 kHz, 1.8 V logic; may run in power-down (gt_seq gates it off with PD) |
| FR | in | 1.8 V logic, 1 = fast restore (the product's mode); 0 = the wake of the specification and no restore. Sampled at the wake's 15th edge and at each edge when a channel leaves its window |
| READY1, READY2 | out | 1.8 V logic (sky130_fd_sc_hd outputs); READYn = 1 while channel n's samples are valid: from 192 edges after FS (FR = 1, ~6.3 ms after PD falls) or 16 edges after FS (FR = 0, 945 to 977 us), and again after each restore |

The analog macro `gulltail` (design/gulltail.spice) has the 16 ports `vdd vss elp1 eln1 out1
elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2`: gt_seq drives fs and rsn, reads ovrn, and
gives you READY1 and READY2. Its BST1 and BST2 outputs connect to nothing.

## Modes and wake-up timing

- **Power-down (PD = 1):** bias, divider, follower and both OTAs off; OUT1, OUT2 and VREF at VSS;
  gt_seq in reset, FS = 1, READY = 0.
- **Wake (PD falls):** FS holds the fast-settle switches of both channels and of the MID filter
  closed for 16 CLK32 rising edges (457 to 488 us, by where PD falls in the clock period): the MID
  filter, all four inputs and both OTAs (followers then) settle.
- **Release:** FS falls; gt_ramp raises the switches' gates (the MID filter's and each channel's)
  at ~6.5 mV/us (a current
  made from IBIAS into 4 pF), so the switches open over ~280 us, ending 800 to 1000 us after PD
  fell (overload bench, ramp_end_us).
- **Run:** with FR = 0, READY = 1 from the 32nd edge (945 to 977 us after PD falls). With FR = 1,
  READY1 and READY2 rise 192 edges after FS (~6.3 ms after PD falls; gt_seq counts 64 edges of
  BSTn for a boost that the macro does not have yet, and 128 more). Either way OUT1 and OUT2 are
  within 10 mV of VREF from 1 ms after PD fell.
- **Restore (FR = 1):** see "Fast restore".
- PD during the wake restarts the count at once, and a PD pulse resets whatever its length (the
  RTL logic bench tries pulses from 2 ps). A stopped CLK32 holds FS and READY where they are (so
  FS = 1 and READY = 0 before the release) until it runs again.

![timing](timing_tt.png)

![wake-up](function_tt.png)

Both from *plots*: the function bench at tt, the whole two-channel circuit with gt_seq acting
through d_cosim, extracted OTA core. The burst is 2 mVpp on channel 1 and 1 mVpp in antiphase on
channel 2, so outputs swapped between the channels would fail the gain by 6 dB.

## Electrical characteristics

Least and greatest over the four corners and, where the row has them, the 10 samples at tt (CI)
and at ss_cold and ff_hot_low (*corners-mismatch*), each the worse channel's. The corner at each
end is named.

| figure | conditions | limit | least | greatest | source, run |
|---|---|---|---|---|---|
| gain, least 20 Hz to 2 kHz (dB) | electrodes through 10 kOhm, 2 pF on OUTn | >= 39.5 | 39.75 (ss_cold) | 39.83 (ff_hot) | extracted, CI ac |
| gain, greatest 20 Hz to 2 kHz (dB) | as above | <= 40.5 | 39.96 (tt sample) | 40.05 (ff_hot) | extracted, CI ac |
| gain after wake-up (dB) | FR = 1; 1 kHz burst from 7 ms after PD falls (after READY), both channels driven | 39.5 to 40.5 | 39.93 (ss_cold) | 39.95 (ff_hot) | extracted, CI function |
| THD (dB) | 5 mVpp differential, 100 Hz, both channels driven | <= -54 | -64.7 (tt) | -58.3 (ff_hot_low) | extracted, CI thd |
| input noise (uVrms) | 1 Hz to 1 kHz, .noise, 10 kOhm sources counted | <= 10 | 4.69 (ss_cold) | 4.98 (ff_hot_low) | extracted, CI noise |
| PSRR at 1 kHz, input-referred (dB) | worst of VDD and VSS ripple, on OUTn and OUTn - VREF, against VSS | >= 60 | 79.3 (tt sample) | 110.0 (ff_hot) | extracted, CI psrr |
| of it, the VDD pin alone (dB) | | | 103.9 (ss_cold sample) | 113.9 (tt sample) | extracted, CI psrr; corners-mismatch |
| supply to output at 100 kHz (dB, stretch) | worst of the four readings | >= 35 | 49.9 (tt sample) | 54.2 (tt sample) | extracted, CI psrr |
| CMRR at 50 Hz (dB, project) | 1 V on all four electrodes through their 10 kOhm | >= 70 | 78.8 (tt sample) | 133.5 (ff_hot) | extracted, CI psrr |
| settle: OUTn - VREF (mV) | 1 to 4 ms after PD falls, gt_seq acting, FR = 1 | <= 10 | 0.014 (ss_cold) | 4.65 (tt sample) | extracted, CI function |
| active current (uA) | VDD pin + IBIAS pin, tt, both channels, gt_seq's gates included, FR = 1 | <= 20 | 17.76 (tt) | | extracted OTA core, gates from the flow's netlist; CI supply |
| power-down current (nA) | VDD pin + IBIAS pin, ff_hot, every block and gt_seq's gates, CLK32 running | <= 100 | | 21.8 (ff_hot) | extracted OTA core, gates from the flow's netlist; CI supply |
| phase margin, amplifier loop, run (deg) | least over every unity crossing, each channel | >= 45 | 90.5 (ff_hot) | 90.6 (ss_cold) | extracted, CI loop |
| phase margin, amplifier loop, settle (deg) | switches closed | >= 45 | 54.5 (ss_cold) | 68.7 (ff_hot) | extracted, CI loop |
| phase margin, reference follower (deg) | run and fast-settle mode (the INP networks on the restore followers) | >= 45 | 100.8 (ss_cold) | 104.5 (ff_hot_low) | schematic, CI loop |
| phase margin, restore followers (deg, project) | each channel, its switch open and closed onto INP | >= 45 | 57.7 (ff_hot_low) | 61.3 (ff_hot) | schematic, CI loop |
| phase margin, output-side booster loop (deg, project) | run and settle, each channel | >= 45 | 83.3 (ff_hot) | 87.1 (ss_cold) | extracted, CI loop |
| OTA inputs from VREF at the operating point (mV) | the four inputs | <= 10 | 0.011 (tt) | 2.37 (tt sample) | extracted, CI ac |
| OUTn - VREF and MID - RAW at the operating point (mV, project) | | <= 20 | 0.009 (tt) | 2.44 (tt sample) | extracted, CI ac |
| R_PR Cf (s, project) | | <= 1 | 0.121 (ff_hot) | 0.170 (ss_cold) | schematic, CI prres |
| noise frozen at release, at OUT (mVrms, project, estimate) | .noise, switches as resistors (see below) | <= 2.0 | 0.84 (ss_cold) | 1.05 (ff_hot) | extracted, CI noise |
| crosstalk at 1 kHz, input-referred (dB, project) | VDD and VSS each through 10 Ohm | >= 80 | 122.1 (tt sample) | 145.9 (tt sample) | extracted, CI ac |
| VREF shift, one channel at a rail (mV, project) | 10 ms, either sign, FR = 0 (no restore) | <= 1 | 0.009 (ss_cold) | 0.019 (ff_hot) | extracted, CI overload |
| OTA open-loop gain, the core alone (dB, project) | | >= 80 | 101.3 (ff_hot_low) | 105.8 (ff_hot) | extracted, `signoff run signoff/gt_ota.toml` |
| model against transistors, 100 Hz gain (dB) | model fitted at the same corner, channel 1 | <= 0.2 | 0.009 (ss_cold) | 0.019 (ff_hot) | model and extracted, CI model |
| model's in-band gain a0 (dB, project) | | 39.5 to 40.5 | 40.02 (ss_cold) | 40.04 (ff_hot) | model, CI model |
| dynamic range (dB, stretch) | input at 1% THD (rms) over the input noise, 1 Hz to 1 kHz | >= 55 | 57.7 (ff_hot_low) | 61.0 (ff_hot) | model, CI model |
| logic bench failures | self-checking bench against a reference model | 0 | 0 | | RTL, CI seq |
| unknown outputs at or after reset | every flop from X and from random values | 0 | 0 | | RTL, CI seq |
| routing violations | the kit's stock OpenROAD flow, sky130hd | 0 | 0 | | gate netlist, CI flow |
| setup / hold slack, slow corner (ns) | ss, 100 C, 1.60 V Liberty; 5% derate | >= 0 | 15255.8 / 0.819 | | gate netlist with its SPEF, CI flow |
| setup / hold slack, fast corner (ns) | ff, -40 C, 1.95 V Liberty; 5% derate | >= 0 | 15257.7 / 0.189 | | gate netlist with its SPEF, CI flow |

The figures without "sample" are the nominal devices at each corner. Rows with samples are judged
in CI on the tt samples alone (the ss_cold and ff_hot_low samples of *corners-mismatch* predate
fast restore and are not quoted here). Every row of the table is met; the fast-restore rows are in
"Fast restore".

The function bench starts in power-down (PD = 1), where many nodes float. At ss_cold and in some
tt samples, ngspice reached that starting point only by its transient fallback (a note in CI's
sign-off). The bench then holds PD for 100 us before the wake-up it measures. It prints the input
errors just before the release (review case R7): under 1.2e-6 mV at every corner.

### Gain, noise and supply rejection

![gain at each corner](ac_corners.png)

From *plots*: the ac bench at each corner, extracted OTA core, channel 1 solid and channel 2
dashed.

![input noise](noise.png)

Input-referred noise density from ELP1, .noise on the extracted OTA core at each corner (the model
bench's own run, *model-long*), and the model's fitted density (dashed).

![rejection](psrr_tt.png)

From *plots*: the psrr bench at tt, extracted OTA core; each pin's ripple read on OUTn and on
OUTn - VREF, against the macro's VSS.

### Reading the VSS and common-mode figures

A ripple on the VSS pin with the electrodes at your board's ground is a common-mode input in
disguise, so the VSS readings track the CMRR. They are small differences of large numbers, and they
move with ngspice's settings: the same circuit read between 78 and 104 dB at 1 kHz when gmin went
from 1e-18 to 1e-15 or the solver from Sparse to KLU (the kit's charge model of a pseudo-resistor
element jumps by fF where its microvolt Vds changes sign; doc/failures.md, 21). The VDD readings
move by under 1 dB. Take the least reading over those variants, not the best.

## Two channels on one reference

What the channels share is where a fault of one could reach the other: VREF (both INP networks
and, through your ADC, both OUTn - VREF readings), IBIAS and its mirror gate line, the gate ramp
of the switches, and the supply. Each channel has its own OTA bias output, its own
pseudo-resistor bias replica on its own OUT (gb1, gb2), and its own output limiter.

| figure | conditions | least | greatest | source, run |
|---|---|---|---|---|
| crosstalk at 1 kHz, input-referred (dB, project row >= 80) | one channel driven, the other's electrodes quiet through their 10 kOhm; VDD and VSS each fed through 10 Ohm; the worse direction | 122.1 (tt sample) | 145.9 (tt sample) | extracted, CI ac |
| gain match at 1 kHz, channel 1 - channel 2 (dB) | | -0.004 (tt sample) | +0.014 (tt sample) | extracted, CI ac |
| VREF shift, channel 1 held at a rail for 10 ms (mV, project row <= 1) | 20 mV differential step of either sign on channel 1, FR = 0 (no restore) | 0.009 (ss_cold) | 0.019 (ff_hot) | extracted, CI overload |
| channel 2's OUT2 - VREF meanwhile (mV) | channel 2 quiet, amplifying | 0.009 (ss_cold) | 0.026 (ff_hot_low) | extracted, CI overload |
| VREF's largest excursion at a 1.2 V lead-on step (mV) | ELP1 from 0.3 to 1.5 V | 326 (ss_cold) | 427 (ff_hot) | extracted, CI overload |
| channel 2 back within 1 mV after the lead-on step (ms) | | 0.20 (ff_hot_low) | 0.21 (ss_cold) | extracted, CI overload |
| channel 1 back within 10 mV after a 10 ms overload (ms) | +20 mV / -20 mV, 10 ms, FR = 0 | <= 0.1 (every corner and sign but one) | 13.7 (ff_hot_low, -20 mV) | extracted, *recovery-long* (before fast restore) |

**An overloaded channel.** A railed OUT sits in the well of its switch's output-side device, so
that device's junction, and at 70 C its channel, would pass current into whatever holds the well.
The switch's clamp to VREF therefore carries at most ~1 nA (its gate is a replica at 1 nA), and it
joins the well only once the switch has let go. An output limiter in each channel keeps a railed
OUT ~0.45 V under VDD (OUT1 reached 1.13 V at ff_hot_low and 1.49 V at ff_hot in the overload
bench), so the output-side device stays off and the channel's own inputs stay clean: the channel
recovers within 0.1 ms of the overload's end (after a negative one at ff_hot_low, OUT is left
about 10 mV from VREF, decaying with R_PR Cf, and takes more than 10 ms to come within 10 mV;
13.7 ms on the macro before fast restore, extracted OTA core, *recovery-long*). The limiter
costs headroom at low supply: the model's upper limit of OUT - VREF is 0.51 V at ff_hot_low.

**A lead-on step** lifts the electrode's input node above VDD for a moment, and the junctions of
its pseudo-resistor's VREF-side wells conduct: VREF moves by up to 0.48 V for about 0.1 ms, and
the other channel's OUT2 - VREF with it. Read the other channel's samples from that window as
invalid.

**Supply current by block** (CI, supply bench, tt, FR = 1; each block's supply through its own 0 V
source in a copy of the top level, build/bench/gulltail_metered.spice; power-down at ff_hot):

| block | active (uA) | power-down at ff_hot (nA) |
|---|---|---|
| channel 1 (gt_chan: OTA, limiter) | 7.56 | 1.97 |
| channel 2 | 7.56 | 1.97 |
| gt_buf (VREF follower) | 0.92 | 1.96 |
| gt_bias (from VDD) | 0.00 | 1.95 |
| IBIAS pin | 1.00 | 0.06 |
| gt_div | 0.25 | 0.00 |
| gt_ovr, each (window comparator, restore follower) | 0.12 | 0.74 |
| gt_ramp | 0.13 | 0.00 |
| gt_prb | 0.09 | 0.01 |
| gt_seq's gates (CLK32 running) | 0.02 | 12.38 |
| **whole macro** | **17.76** | **21.76** |

## Fast restore

An electrode that moves, or is pressed on, shifts its DC by tens to hundreds of millivolts. The
channel's gain of 100 puts that on OUT at once, OUT rails, and the loop opens: INP then returns only
through its pseudo-resistor (~14 s) and the channel would sit at its rail for seconds (3.2 to
7.9 s and more, in runs of the two-channel macro before fast restore). With FR = 1 the macro
restores such a channel by itself:

1. **Window.** gt_ovr watches each OUT against VREF +- 4/18 VDD (+-0.36 V at 1.62 V, +-0.44 V at
   1.98 V). Each edge compares two differences, (OUT - th) with (VREF - RAW) and (tl - OUT) with
   (RAW - VREF), th and tl being the divider's taps at 11/18 and 3/18 VDD, so the edges sit on
   VREF itself, which lags a change of VDD by the MID filter's seconds. A railed OUT (the limiter
   holds it ~0.45 V under VDD) and an OUT at VSS are always outside; 6 mVpp of input (+-0.30 V)
   is always inside.
2. **Trigger.** gt_seq samples OVRn through a two-flop synchroniser on CLK32. Seen outside at two
   successive rising edges, channel n's restore starts on the next: READYn falls.
3. **Restore.** RSn = 1 for 8 edges (244 us): channel n's ramp falls and both its switches close,
   INN onto OUT (the OTA a follower, as at the wake) and INP onto rrn, the output of the channel's
   restore follower, a copy of VREF. INP's charge, (Cin + Cg) times its excursion (6 pC for a
   300 mV step), goes into that follower, never into VREF.
4. **Release.** RSn falls and the ramp releases the switches as at the wake. gt_seq then raises
   BSTn for 64 edges, for a boost of the high-pass corner that the macro does not have yet (see
   below), and counts 128 more.
5. **Ready.** READYn rises 192 edges (5.9 ms) after the release: 200 edges, 6.1 ms, from the
   trigger. Meanwhile gt_seq ignores OVRn; a lasting overload (an electrode off) restores again
   two edges after READYn, never faster than once a sequence.

The channels share one counter: a trigger of the other channel while a sequence runs drops that
channel's READY at once and waits for the running sequence's READY; two triggers on one edge run
one sequence. A restore of one channel never touches the other's RS, BST or READY. FR = 0 gives
the wake of the specification (READY 16 edges after FS) and no restore. With FR = 1 the wake
counts the same 192 edges after FS, so READY1 and READY2 rise ~6.3 ms after PD falls (function
bench: 6.34 ms).

| figure | conditions | limit | least | greatest | source, run |
|---|---|---|---|---|---|
| restore time (ms, project) | held +50, -50 and +300 mV steps on ELP1, quiet otherwise; to OUT1 within 10 mV of VREF | <= 2 | 0.157 (ff_hot_low) | 0.177 (ss_cold) | extracted, CI restore |
| VREF and OUT2 - VREF meanwhile (mV, project) | channel 2 quiet, amplifying | <= 1 | 0.25 (ss_cold) | 0.72 (ff_hot) | extracted, CI restore |
| channel 2's restores and READY2 low meanwhile | | 0 | 0 | 0 | extracted, CI restore |
| window edges against VREF +- 4/18 VDD (mV, project) | the worse edge, rising and falling | <= 30 | 5.5 (tt) | 19.9 (tt sample) | schematic, CI ovr |
| 6 mVpp margin to the window's edge (mV) | OUT = VREF +- 0.30 V | | 55 (ff_hot_low) | 131 (ff_hot) | schematic, ovr block bench |
| window response, 50 mV past an edge (us) | | | 1.9 (ff_hot) | 9.8 (ss_cold) | schematic, CI ovr |
| restore follower offset (mV, project) | rr against VREF at the end of a restore | <= 5 | 0.17 (tt sample) | 2.40 (tt sample) | schematic, CI ovr |
| INP within 10 mV of VREF in a restore (us) | +-0.3 V and a 1.2 V lead-on step on the electrode | | 70.6 (tt sample) | 83.2 (tt sample) | schematic, CI ovr |
| restores without a cause (project) | 6 mVpp at 100 Hz and 2 kHz on both channels from before the wake | 0 | 2 (ff_hot) | 6 (ff_hot_low) | extracted, CI restore_false: unmet |
| restore with a signal present (ms, project) | +50 mV held with 5 mVpp at 100 Hz; to OUT1 within 10 mV of 100 x the input | <= 10 | > 30 at every corner (71 to 73 mV off at 30 ms) | | extracted, CI restore_live: unmet |

**With a large signal present** the restore does not yet do what it should. The release freezes
the input's value at that instant, up to 100 x (A + |v(t_r)|) at OUT, decaying with R_PR Cf
(~0.14 s); with 6 mVpp that can put OUT outside the window again, and the channel restores again.
A boost of the high-pass corner after each release was built and taken out again (review Y4):
its element, a pseudo-resistor, passes at most about N Vt G, tens of picoamperes at the boost's
conductance, while Cf needs ~38 pA to follow 300 mV at 100 Hz, so it slew-limited and left 50 to
150 mV at OUT; and, held hard off, it left the operating point unsolvable at ss_cold.
restore_false (6 mVpp at 100 Hz and at 2 kHz on both channels from before the wake) and
restore_live (5 mVpp at 100 Hz with a +50 mV step) are unmet and pending: read a channel's samples
as invalid for ~0.3 s after a restore or a wake with a large signal present.

**Current.** gt_ovr draws 117 nA a channel whenever PD = 0 (the follower runs all the time: its
start and stop kicked VREF by 12 mV).

## What the indirect compensation buys

`make miller-compare` (*miller-compare*) runs the product beside a copy in which each channel's
Cc (the same 25 units, 5 pF) returns to the second-stage gate o1 through a nulling resistor Rz
(res_high_po 0.35/39, ~39 kOhm), tuned at tt to the product's settle-mode phase margin
(tests/cases/miller_tuned.patch; without Rz a Miller copy reads 32 to 33 deg). The loop and psrr
benches at each corner, extracted OTA core, no mismatch samples, the worse channel:

| corner | compensation | pm_settle (deg) | PSRR 1 kHz, VDD / VSS (dB) | supply to OUT 100 kHz, VDD / VSS (dB) |
|---|---|---|---|---|
| tt | indirect (product) | 65.88 | 111.89 / 103.82 | 52.40 / 50.44 |
| tt | Miller, Rz (variant) | 66.13 | 112.17 / 103.82 | 51.45 / 46.92 |
| tt | indirect less Miller | -0.25 | -0.28 / +0.00 | +0.95 / +3.52 |
| ss_cold | indirect (product) | 54.50 | 111.70 / 99.28 | 53.77 / 51.92 |
| ss_cold | Miller, Rz (variant) | 61.83 | 112.03 / 99.27 | 52.00 / 46.60 |
| ss_cold | indirect less Miller | -7.33 | -0.33 / +0.01 | +1.77 / +5.32 |
| ff_hot | indirect (product) | 68.87 | 110.18 / 109.92 | 51.14 / 49.33 |
| ff_hot | Miller, Rz (variant) | 60.90 | 110.33 / 109.99 | 50.32 / 46.87 |
| ff_hot | indirect less Miller | +7.97 | -0.15 / -0.07 | +0.82 / +2.46 |
| ff_hot_low | indirect (product) | 65.94 | 111.35 / 90.54 | 53.12 / 50.29 |
| ff_hot_low | Miller, Rz (variant) | 59.18 | 106.46 / 90.50 | 45.73 / 43.38 |
| ff_hot_low | indirect less Miller | +6.76 | +4.89 / +0.05 | +7.39 / +6.91 |

At equal phase margin at tt, the cascode-node return keeps supply ripple off the output at
100 kHz better on both pins at every corner: by 2.5 to 6.9 dB on VSS (the rail that a Miller
capacitor couples through the second-stage gate) and 0.8 to 7.4 dB on VDD, the most at ff_hot_low. At 1 kHz the VSS readings of
the two agree within 0.1 dB; on VDD the indirect return is 4.9 dB better at ff_hot_low and within
0.4 dB elsewhere. The phase margins match at tt only: over the corners the Miller copy's spans 59
to 62 deg, the product's 54.5 to 69 deg. (The run took a copy of the design as committed at
3df5eee; the channels of each, with no mismatch drawn, read alike to 0.03 dB.)

## The model

`model/gt_amp.va` (Verilog-A for OpenVAF, continuous time only) stands in for one channel of the
macro when you simulate your system; instantiate it once a channel:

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
the two-channel macro on transistors through signoff's header and netlist, with the OTA core
extracted, and reads channel 1 (channel 2 biased, loaded, and quiet or amplifying its own 5 mVpp
sine). It runs `model/blocks.sp` (the differential gain from 0.1 Hz to 1 MHz, 1 V on each supply
pin, .noise from ELP1 and the gain with FS = 1) and `benches/thd.sp` at 5, 10 and 30 mVpp and once
1.1 times past the nearer limit of the output. From these runs it fits:

- the gain and poles, by least squares on 1/A(s);
- each supply gain (one pole, two gains);
- the noise as sw + kf/f from 10 Hz to 2 kHz;
- a2 and a3 from the harmonics at 5 and 10 mVpp;
- the range from the 30 mVpp run, and the knee from the last run.

It then compiles the model and runs it in ngspice. Nothing is kept between runs. Three
parameters are set, not fitted: the FS threshold vfs (0.9 V) and its width sfs (50 mV), which only
place the release within the gate ramp, and the output resistance rout (10 Ohm), which keeps OUT
a stiff source as the OTA's closed loop is.

**Parameters by corner** (CI; *model-long* fits the same at each corner):

| parameter | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| a0, in-band gain (V/V) | 100.31 | 100.22 | 99.47 | 99.41 |
| fh, high-pass corner (Hz) | 1.096 | 0.828 | 1.495 | 1.446 |
| flp, low-pass w0/2pi (kHz) | 258 | 222 | 181 | 181 |
| qlp, its Q | 0.0359 | 0.0376 | 0.0561 | 0.0560 |
| fhfs, high-pass corner with FS = 1 (MHz) | 110 | 36 | 196 | 140 |
| a2 (1/V) | -2.70e-03 | -2.58e-03 | -5.40e-03 | -1.61e-02 |
| a3 (1/V^2) | -2.91e-03 | -4.35e-03 | -1.41e-02 | -3.67e-02 |
| vlo, lower limit of OUT - VREF (V) | -0.694 | -0.627 | -0.759 | -0.623 |
| vhi, upper limit (V) | 0.680 | 0.638 | 0.726 | 0.507 |
| vknee (mV) | 16.2 | 13.6 | 7.8 | 10.4 |
| vref0, VREF - VSS (V) | 0.6954 | 0.6284 | 0.7610 | 0.6248 |
| vdd0 (V) | 1.80 | 1.62 | 1.98 | 1.62 |
| kdd0, VDD pin, low frequency (V/V) | -1.99e-04 | -2.04e-04 | -2.86e-04 | -2.68e-05 |
| kddhf, VDD pin, high frequency (V/V) | -2.23e-03 | -1.74e-03 | -2.66e-03 | -1.64e-03 |
| fpdd (kHz) | 12.5 | 9.5 | 16.5 | 24.2 |
| kss0, VSS pin, low frequency (V/V) | 6.24e-04 | 1.06e-03 | 3.01e-04 | 3.01e-03 |
| ksshf, VSS pin, high frequency (V/V) | 2.40e-03 | 1.85e-03 | 3.30e-03 | 2.08e-03 |
| fpss (kHz) | 17.7 | 13.4 | 24.2 | 3.1 |
| sw, white (V^2/Hz) | 2.419e-15 | 2.079e-15 | 3.063e-15 | 3.075e-15 |
| kf, flicker (V^2) | 2.677e-12 | 2.597e-12 | 2.836e-12 | 2.839e-12 |

**Model against transistors** (CI, the same runs):

| figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| 100 Hz gain, transistors / model (dB) | 40.039 / 40.026 | 40.027 / 40.018 | 39.950 / 39.953 | 39.944 / 39.947 |
| THD at 5 mVpp, transistors / model (dB) | -64.7 / -69.0 | -65.3 / -69.6 | -61.9 / -63.1 | -58.3 / -53.8 |
| THD at 10 mVpp (dB) | -61.8 / -63.2 | -62.5 / -63.3 | -55.4 / -56.4 | -46.0 / -45.0 |
| THD 1.1 times past the range (dB) | -30.2 / -31.4 | -29.8 / -30.9 | -30.0 / -32.6 | -30.0 / -33.9 |
| THD at 30 mVpp (dB) | -12.0 / -12.0 | -11.4 / -11.4 | -12.6 / -12.7 | -10.7 / -10.8 |
| PSRR at 1 kHz, VDD pin, OUT - VREF (dB) | 111.9 / 111.5 | 111.7 / 111.2 | 110.2 / 109.6 | 120.5 / 122.7 |
| PSRR at 1 kHz, VSS pin, OUT - VREF (dB) | 103.8 / 103.9 | 99.3 / 99.4 | 109.9 / 109.5 | 90.5 / 90.5 |
| input noise 1 Hz to 1 kHz (uVrms) | 4.81 / 4.60 | 4.71 / 4.50 | 5.01 / 4.78 | 5.01 / 4.78 |
| input at 1% THD (mVpp, model) | 14.0 | 12.8 | 15.3 | 10.7 |
| dynamic range (dB, model) | 60.6 | 60.1 | 61.1 | 58.0 |

Know its limits before you lean on it:

- At 5 mVpp the transistors' distortion comes mostly from the pseudo-resistors' current and, at
  low supply, from the output limiter's knee; neither scales like a polynomial. The model reads
  1 to 4 dB lower than the transistors at tt, ss_cold and ff_hot, and 4.5 dB higher at
  ff_hot_low. Driven 1.1 times past the nearer limit of the output, it reads 1.1 to 3.9 dB lower
  (the most at ff_hot_low), so its 1% THD input, and the dynamic range from it, lean high there.
- Driven far past the range, the transistor circuit moves its own DC (AC coupling), and the model
  does not.
- Below the high-pass corner, the model's input noise stays flat, where the transistors' rises.
  The model's 1 Hz to 1 kHz figure is 0.2 uV (4%) low.
- It is one channel: crosstalk, the shared reference's overload and lead-on behaviour ("Two
  channels on one reference") are not in it.

The model's VREF is a clean level (vref0 above VSS), and its supply gains are of OUT - VREF. If
your ADC converts OUT against VSS, the model leaves out VREF's own ripple. The psrr bench's OUT
readings include it.

### THD against amplitude (model)

![THD against amplitude](model_thd.png)

*model-long*: 41 amplitudes from 1 to 40 mVpp at 100 Hz, at each corner's fit. The input at 1% THD
is 14.1 mVpp (tt), 12.9 (ss_cold), 15.4 (ff_hot) and 10.6 (ff_hot_low); OUT then swings 0.53 to
0.76 V peak about VREF.

### Wake-up with the input present (model)

What happens when you wake the macro with an electrode signal already there? The switches freeze
the electrodes' difference at the moment they open. The output then starts up to 100 times that
difference away from VREF and recovers with R_PR Cf. *model-long* releases FS at eight phases of
a 5 mVpp, 100 Hz input, over the gate ramp's 280 us, with the time step capped at 5 us through
each release. It reads OUT's offset from VREF as OUT - VREF averaged over each period of the
input.

| | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| offset within 10 mV after the release (s), worst phase | 0.47 | 0.62 | 0.34 | 0.36 |
| OUT - VREF, least / greatest after the release (V) | -0.493 / 0.492 | -0.494 / 0.493 | -0.485 / 0.483 | -0.485 / 0.477 |
| output's range vlo / vhi (V) | -0.694 / 0.680 | -0.627 / 0.638 | -0.759 / 0.726 | -0.623 / 0.507 |

The excursion stays inside the output's range at every corner, so nothing clips while the output
recovers; at ff_hot_low it comes within 30 mV of the limiter's knee. With a live 5 mVpp signal,
wait 0.62 s after READY (ss_cold) before you trust the baseline to 10 mV. With the electrodes quiet
at the release, the function bench's 1 ms holds.

![wake-up with a live input](wake_signal.png)

### Long noise record (model)

*model-long* drives the model with 64 s of input noise shaped to sw + kf/f (numpy's default
generator, seed 7) and reads OUT - VREF over its gain, from 2 s on:

| | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| input noise in the record, 1 Hz to 1 kHz (uVrms) | 4.44 | 4.39 | 4.57 | 4.58 |
| the parameters' integral (uVrms) | 4.57 | 4.47 | 4.76 | 4.76 |
| largest peak-to-peak in any one second, 1 Hz to 1 kHz (uV) | 36.8 | 36.2 | 37.9 | 38.0 |

## The sequencer

`rtl/gt_seq.sv` has 16 flops (11 dfrtp_1 and 5 dfstp_1 after synthesis) and the kit's clock gate
(sky130_fd_sc_hd__dlclkp_1), which passes CLK32 to the flops only while PD = 0. Every output comes
straight from a flop, so no decode can glitch a switch ramp. PD is the asynchronous reset. One
counter of 7 bits serves the wake and the restores: its 5 low bits are flops of their
own and its two top bits are the synchroniser flops of a channel out of READY (that channel does
not look at OVR meanwhile). OVRn reaches the logic through two flops; a metastable first flop can
move a restore by one edge, or miss an excursion that covers exactly two edges, but cannot start a
restore from one sample or reach a pin within the period. The counts are localparams (N_FS 16,
N_RDY 16, N_RS 8, N_BST 64, N_FADE 128). Channel 2's power-down (a later step) needs a 17th flop.

The logic bench (`rtl/tb_gt_seq.sv`) checks the module against a reference model written apart
from it: random and directed OVR edges anywhere in the clock period, FR changes, PD at any moment,
a stopped clock. The reset test (`rtl/tb_gt_seq_reset.sv`) starts every flop at X and at random
values and asserts PD. CI's seq bench: 3,731,426 checks, failures 0, unknown_outputs 0 (RTL, Icarus). The planted fault seq_release15
(FS released on the 15th edge) gives 63,545 failures.

The flow (`flow/run.sh`) takes gt_seq through the kit's stock OpenROAD flow for sky130hd, with
CORNERS = slow fast and a 5% derate, on a 70 x 70 um die: no routing violation; slack 15255.8 ns setup and 0.819 ns hold at the slow corner, 15257.7 ns and 0.189 ns at the fast one; 126 cells. Each corner is timed alone
by OpenSTA on the final netlist and its SPEF. The flow's final gate netlist, as the kit's
standard-cell SPICE, sits in the supply bench on the macro's VDD, with CLK32 running, and drives
FS, RS1 and RS2 from the macro's OVR1 and OVR2 (BST1 and BST2 drive a wire: the macro has no
boost yet). The power-down figure counts its gates.

## Crossings the corners do not cover

Run once, outside CI, on the two-channel macro as committed at 3df5eee (extracted OTA core), with
a scratch copy of the configuration whose limits file had four more corners (the names below),
each bench as `signoff sim signoff/gulltail.toml BENCH --corner C --samples 0`, on 2026-12-25.
Every row of the specification holds at each, the worse channel's figure.

| crossing | gain least / greatest (dB) | THD (dB) | noise (uVrms) | PSRR 1 kHz / SOR 100 kHz (dB) | CMRR 50 Hz (dB) | PM run / settle / ref / boost (deg) | settle (mV) | R_PR Cf (s) | i_active (uA) / i_pd (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hi: ss, 0 C, 1.98 V, res/cap high | 39.76 / 40.03 | -66.7 | 4.69 | 104.1 / 51.6 | 107.6 | 90.6 / 65.1 / 91.5 / 87.1 | 0.20 | 0.162 | 17.08 / 6.6 |
| ss_cold_rclow: ss, 0 C, 1.62 V, res/cap low | 39.85 / 40.04 | -60.8 | 4.72 | 81.3 / 51.5 | 89.0 | 90.6 / 52.7 / 91.2 / 87.6 | 0.15 | 0.170 | 17.01 / 4.6 |
| ff_hot_rchigh: ff, 70 C, 1.98 V, res/cap high | 39.70 / 39.96 | -64.1 | 4.95 | 108.3 / 50.5 | 117.5 | 90.6 / 70.8 / 92.9 / 84.8 | 0.10 | 0.121 | 17.93 / 27.4 |
| ff_hot_low_rchigh: ff, 70 C, 1.62 V, res/cap high | 39.69 / 39.95 | -59.6 | 4.95 | 90.5 / 50.4 | 90.4 | 90.7 / 67.9 / 92.9 / 86.3 | 0.08 | 0.125 | 17.79 / 13.9 |

The least gain at ff_hot_low_rchigh keeps 0.19 dB of margin, just under the 0.2 dB that the
design keeps at the four corners. i_pd counts every block of both channels, the IBIAS pin and
gt_seq's gates with CLK32 running.

## Offset and the gigaohm nodes

The OTA's offset sits on INN; the junctions on INN conduct to VREF, so at DC a current flows
through the pseudo-resistor and OUTn - VREF is the offset times (1 + G_j R_PR). At 27 C that
factor is ~1.0; at 70 C it is 3.2 (3 mV in series with each OTA's input gives 9.6 mV at OUT at
ff_hot, and THD -61.2 dB; a scratch copy of the ac and thd benches, once, extracted OTA core). Over the samples, OUTn - VREF at the operating
point reaches 1.97 mV at tt and 6.25 mV at ff_hot_low (*corners-mismatch*). A three-second run
from the wake-up at ff_hot (*wake-long*, 10 samples, both channels, extracted OTA core, the step
capped at 5 us through the release) ends within 0.04 mV of the operating point in every channel
of every sample (the worst: -6.11 mV at 3 s against -6.11 mV at the operating point); 1.5 ms after
the enable, once the ramp has ended, OUTn - VREF is -3.25 to +1.90 mV. MID sits within 0.08 mV of
RAW. The factor above 1 is listed as open (signoff/pending, gj_rpr).

## Noise frozen at release (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the settle
row's transient cannot show the noise that opening the switches freezes on the inputs. Both sides
of a channel open on one ramp, so the follower carries INP's noise to OUT and INN alike until INN's
switch lets go, and each switch leaves about kT/Cf at OUT. The noise bench estimates it by
.noise in run mode with each switch replaced by a resistor at its turn-off (rn across INNn-OUTn,
rp across INPn-VREF, the smaller 1 Gohm), integrated at OUT from 1 mHz to 100 MHz with every source
counted, at rn = rp and at ratios of 3 and 10 each way. An inverting side that freezes first (rn
above rp) passes more of INP's kT/C. The kit's mismatch gives two switches a 3-sigma resistance
ratio of at most 2 in their turn-off region (dc sweeps of 200 pairs on the kit's tt mismatch
models at 0, 27 and 70 C, once), so 3 covers it and 10 is margin.

| | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| frozen at OUT, rn = rp (mVrms, estimate) | 0.79 | 0.71 | 0.90 | 0.90 |
| frozen at OUT, the worst (rn = 10 rp) (mVrms, estimate) | 0.93 | 0.84 | 1.05 | 1.05 |

(CI, noise bench, extracted OTA core; both channels read alike.)

**Chance of a wake-up outside 10 mV (estimate).** Take each sample's settle error d (function
bench, the largest abs(OUTn - VREF) from 1 to 4 ms) as a fixed offset and add the frozen noise as
a Gaussian of the worst sigma above; the chance that the sum leaves 10 mV is
Q((10 - d)/sigma) + Q((10 + d)/sigma). Averaged over the 20 channels of the 10 samples it is 8e-16 at tt (the worst channel 8e-15),
1e-19 at ss_cold (2e-18) and 5e-12 at ff_hot_low (9e-11): the settle errors (at most 3.3 mV)
leave more than 6 sigma of the frozen noise to the window. This is an estimate: the frozen noise is a .noise
estimate, and ten samples do not reach the tails.

## Power-down current

In power-down, CI's supply bench reads 21.8 nA at ff_hot (VDD pin plus IBIAS pin; 1.4 nA at tt).
The bench runs the extracted OTA core in both channels and every other block from its schematic.
gt_seq's gates sit on the macro's VDD, as the flow's final netlist in the kit's standard-cell
SPICE, with CLK32 running: 12.4 nA of the 21.8 (the table in "Two channels on one reference" has
each block's share). With its 16 flops gt_seq now gates CLK32 with PD through the kit's clock
gate, so in power-down no flop is clocked; a run of the gates alone at ff_hot, outside CI, read
13.1 nA with CLK32 running and 6.5 nA with it stopped.

The kit's Liberty gives these cells far more leakage at ff, 100 C, 1.95 V than its SPICE models do
at 70 C: 724 nA for all 126 cells, 302 nA for the flops. That corner is 30 C hotter than the
specification's; the supply bench, on the kit's SPICE models at ff_hot, is what the row judges.

## Layout

![layout](gt_ota_layout.png)

The OTA core as drawn by `layout/gt_ota.py` (`make layout`), 70.0 x 127.2 um (8909 um^2), one in
each channel: `signoff run signoff/gt_ota.toml` finds no DRC error in KLayout or Magic and an LVS
match (35 devices, 10 ports). The input pair is a 2 x 4 common centroid (ABBA / BAAB) with dummies,
its two inputs and two drains routed as mirror images (each input's extracted capacitance to every
other node class within 0.11 fF of the other's); the mirror and its cascodes are interdigitated
with dummies; every group sits in its own tap ring. The MiM capacitors (Cin, Cf, Cg, Cc), the
output limiter and every shared block stay at the schematic level and are simulated from it.

## Design notes

- **Gain.** Cin : Cf : Cg = 100 : 1 : 1 units of 200 fF; Cg = Cf makes both inputs equal dividers,
  so each electrode sees a gain of 100 and the switches' charge injection cancels to first order.
  The loop gain at 2 kHz (beta ~ 1/106, GBW ~ 1 MHz with Cc 5 pF) leaves ~0.2 dB at 2 kHz; the
  high-pass corner 1/(2 pi R_PR Cf) is under 1.5 Hz.
- **OTA.** A pfet_01v8_lvt pair (4 x 25/2 a side) with lvt cascodes whose gate follows the tail
  node through an lvt diode, so a common-mode input does not move the pair's Vsd (CMRR); an lvt
  NMOS mirror 24/8 with regulated cascodes, so cn is low-impedance for Cc; an lvt second stage
  sized so that o1 sits where the mirror's diode does. PMOS sources are self-cascode units from the
  channel's 0.5 uA IB_OTA. Each channel's OTA draws 7.6 uA at tt.
- **Output limiter.** An lvt 1/1 from OUT to VSS with its gate on the OTA's PMOS bias line takes
  the output stage's current once OUT is ~0.45 V under VDD. A railed OUT at VDD would turn on the
  switch's output-side device (lvt, gate at VDD), whose ~1.7 uA at 70 C then leaks into the
  gigaohm input through the input-side device.
- **Pseudo-resistor.** Four pfet_01v8 1/4 in series, mirrored about the middle, gates at a
  replica's Vsg (gt_prb): R_PR 0.60 (ff_hot) to 0.85 Tohm (ss_cold). The replica current rises with
  temperature (a lvt-to-standard NMOS mirror), so R_PR falls where the junctions leak most. Each
  channel's INN-OUT element takes its OUT-side gate bias from a replica on its own OUT.
- **T-switch.** Two lvt 6/0.35 in one well on the middle node; the gigaohm side is an inner
  diffusion strip. Once the ramp is ~0.6 V above VREF, after both devices have let go, an nfet
  (MG) joins the middle node to a clamp that carries at most ~1 nA (its gate is gt_prb's kc, a
  replica diode at 1 nA on VREF). A channel's switches clamp to rrn, its restore follower's copy
  of VREF (the MID filter's to RAW): the gigaohm side's junction stays at ~0 V, and neither a
  channel at a rail nor a closing switch's edge reaches VREF.
- **Window comparator and restore follower (gt_ovr).** Each edge is a differential difference
  stage: two matched NMOS pairs, (OUT, th) and (RAW, VREF), into one mirror for the upper edge; a
  PMOS pair (tl, OUT) folded onto an NMOS (RAW, VREF) pair for the lower. At the trip point each
  pair sees tens of mV. The follower is class AB (two flipped voltage followers), so it returns
  INP's charge at microamperes from a 13 nA quiescent current; 400 fF on rr gives its loop a
  dominant pole with the switch open. Every gate that reads VREF reads vrf, VREF through 2.4 MOhm
  into 4 pF, so a restore's yank of the follower does not kick VREF. 117 nA a channel.
- **Reference.** 7/18 VDD from eighteen equal res_high_po units (7.2 MOhm, 0.25 uA), filtered by a
  pseudo-resistor and 10 pF (wells on RAW, so MID sits at RAW) and buffered by a PMOS-input
  follower that serves both channels.
- **Current budget (tt).** Two OTAs 15.1 uA, follower 0.9 uA, IBIAS 1 uA, divider 0.25 uA, ramp
  and pseudo-resistor biases 0.2 uA, window comparators and restore followers 0.23 uA: 17.76
  uA measured with gt_seq's gates (CI, supply bench, tt).

## Integration notes

- **Supply ramp.** Hold PD at 1 while VDD ramps: gt_seq resets on PD alone. A flop left at random
  with PD low could open the switches at once, and the inputs would then recover through R_PR over
  seconds (ff_hot) to hours (ss_cold) (review case R6).
- **CLK32.** 32.768 kHz at 1.8 V logic. It may run in power-down (its switching is most of the
  power-down current above). It may stop while awake: FS and READY then hold until it runs again.
  PD may fall at any phase of the clock. A fall within 10 ns of a rising edge may lose that edge,
  and the release then comes one period early.
- **READY1, READY2.** Standard-cell outputs, synchronous to CLK32. Read them through your
  synchroniser, and drop a channel's samples while its READY is low: after the wake and during
  each of its restores (6.1 ms from the trigger). With a large live signal at 100 Hz or below at a
  release, also wait for the offset to recover ("Fast restore"; 0.62 s to 10 mV at ss_cold,
  "Wake-up with the input present").
- **FR.** Tie it to 1 for a wearable; 0 gives the wake of the specification and no restore.
- **VREF.** You may use it as your ADC's reference input. It drives both channels' non-inverting
  pseudo-resistors and the restore followers' RC inputs; in the fast-settle mode the INP networks
  sit on the restore followers, not on VREF (pm_ref, pm_rr). Do not load it with DC current. Its VDD ripple at 1 kHz is in the psrr bench's OUT
  reading; convert OUTn - VREF to reject it. A lead-on step on any electrode moves it for about
  0.1 ms ("Two channels on one reference").
- **IBIAS.** 1 uA from your reference. It is blocked in power-down (0.06 nA at ff_hot).
- **OUT1, OUT2.** Each drives your ADC's 2 pF sampling capacitor and is pulled to VSS in
  power-down. The linear range about VREF is vlo to vhi in the model's table (0.51 V above VREF at
  ff_hot_low, the least). A channel driven to a rail stays ~0.45 V under VDD and is back within
  10 mV of VREF within 0.1 ms of a 10 ms overload's end (after a negative one at ff_hot_low,
  OUT is left about 10 mV from VREF, decaying with R_PR Cf, and takes more than 10 ms to come
  within 10 mV; 13.7 ms on the macro before fast restore, extracted OTA core, *recovery-long*);
  the other channel and VREF move by under 0.3 mV meanwhile.
- **The model.** One channel's, fitted per corner by `signoff sim signoff/gulltail.toml model
  --corner C`, which leaves params.json and gt_amp.osdi in its run folder. See "The model" for its
  card and its limits. Instantiate it once a channel; the crosstalk and shared-reference effects
  above are not in it.
