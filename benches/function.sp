* function: the whole two-channel Gull-Tail macro on transistors with the sequencer gt_seq acting
* (Icarus through d_cosim), fast restore on (FR = 1, the product's mode). PD is high from 0 to
* 100 us, so the INP and INN nodes start at their power-down values (OUT1, OUT2, VREF and the
* restore nodes at VSS, the switches closed), not at VREF; CLK32 runs from t = 0. After PD falls,
* gt_seq holds FS for 16 CLK32 rising edges (457 to 488 us), releases it, and raises READY1 and
* READY2 192 edges later (~6.4 ms after enable: with FR = 1 it counts the boost's 64 edges and 128
* more, though the macro has no boost yet). From 7.1 ms to the end
* at 9.1 ms a 1 kHz burst drives both channels: 2 mVpp on channel 1, 1 mVpp in antiphase on
* channel 2, so that outputs swapped between the channels fail the gain by 6 dB.
* benches/function.py (post) prints settle_err_mv, the largest |OUTn - VREF| of both channels from
* 1 ms to 4 ms after enable (1.1 to 4.1 ms), gain_db (the channel farther from 40 dB, from 7.6 ms)
* with each channel's, |INPn - VREF| and |INNn - OUTn| 1 us before the switches open, and READY's
* time after enable; it fails unless READY rose before the burst.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* electrodes at 0.9 V common mode; the burst from 7.1 ms: +-0.5 mV a side on channel 1, +-0.25 mV
* in antiphase on channel 2
Vp1 ep1 0 sin(0.9 0.5m 1k 7.1m)
Vn1 en1 0 sin(0.9 -0.5m 1k 7.1m)
Vp2 ep2 0 sin(0.9 0.25m 1k 7.1m 0 180)
Vn2 en2 0 sin(0.9 -0.25m 1k 7.1m 0 180)
* PD from the MCU, 20 ns edges; FR = 1
Vpd pds 0 pwl(0 {vdd} 100u {vdd} 100.02u 0)
Vfr frs 0 {vdd}
.include $ROOT/benches/seqtop.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(vref) v(fs) v(pd) v(ep1) v(en1) v(ep2) v(en2) v(xdut.xch1.inn) v(xdut.xch1.inp) v(xdut.xch2.inn) v(xdut.xch2.inp) v(xdut.fsg) v(ready1) v(ready2) v(clk)
* step capped at 5 us: the switches' release and the boosts' fade lie inside the settle window
tran 1u 9.1m 0 5u
let vout1 = v(out1)
let vout2 = v(out2)
let vref = v(vref)
let fs = v(fs)
let pd = v(pd)
let vin1 = v(ep1) - v(en1)
let vin2 = v(ep2) - v(en2)
let inn1 = v(xdut.xch1.inn)
let inp1 = v(xdut.xch1.inp)
let inn2 = v(xdut.xch2.inn)
let inp2 = v(xdut.xch2.inp)
let fsg = v(xdut.fsg)
let rdy1 = v(ready1)
let rdy2 = v(ready2)
let clk32 = v(clk)
wrdata function.dat vout1 vout2 vref fs pd vin1 vin2 inn1 inp1 inn2 inp2 fsg rdy1 rdy2 clk32
.endc
.end
