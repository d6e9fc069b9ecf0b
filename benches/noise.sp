* noise: input-referred noise and frozen-noise estimate of the two-channel Gull-Tail macro
* 1. Input-referred noise, .noise on transistors, both channels biased and active: for channel n,
*    from its ELP source (gain 100 from one electrode; the electrodes' 10 kOhm counted), 1 Hz to
*    1 kHz, read at OUTn and at OUTn - VREF; vn_in_uvrms_chn is the worse reading, vn_in_uvrms the
*    worse channel. contrib1.raw and contrib2.raw keep each source's total (pts_per_summary):
*    benches/noise.py prints the contributions by block and by device of each channel.
* 2. Frozen noise at release, an estimate from .noise: ngspice has no periodic noise analysis and
*    its devices are silent in transient, so the charge that the opening switches leave on the
*    inputs cannot be simulated. In its place: run mode with each fast-settle switch replaced by a
*    resistor at its turn-off (Rsn across INNn-OUTn, Rsp across INPn-VREF; the switches themselves
*    open), .noise at OUTn from 1 mHz to 100 MHz, every source counted (the OTA's own noise too).
*    With rn = rp each resistor leaves about kT/Cf at OUT; an inverting side that freezes first
*    (rn > rp) passes more of INP's kT/C. Ratios rn/rp: 1, 3, 10, 1/3, 1/10, the smaller resistor
*    1 Gohm (at 100 Mohm or 10 Gohm each resistor's share is the same and the worst moves by 2%,
*    through the band in which the OTA's noise reaches OUT at the gain of 100). The kit's
*    mismatch gives the two switches a 3-sigma resistance ratio of at most 2 in their turn-off
*    region (50 kOhm to 1 Gohm; dc sweeps of 200 pairs of gt_fs on the kit's tt mismatch models at
*    0, 27 and 70 C), so 3 covers it and 10 is margin. The spectra go to frozen.dat, ngspice's
*    own totals to frozen_total.txt; benches/noise.py (gulltail.frozen) integrates each spectrum,
*    checks it against ngspice's total, and prints each channel's and ratio's figure and the
*    worst, frozen_out_mvrms.
* Rsn and Rsp are 1e30 Ohm (absent) in part 1.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500); the sparse solver: KLU breaks .noise
.option gmin=1e-18 itl1=2000 sparse
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp1 ep1 0 dc 0.9 ac 1
Vn1 en1 0 dc 0.9
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 dc 0.9 ac 1
Vn2 en2 0 dc 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
* gt_seq's outputs in run mode: no restore, no boost
.include $ROOT/benches/runmode.spice
Xdut vdd 0 elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* the switches as resistors (part 2)
Rsn1 xdut.xch1.inn out1 1e30
Rsp1 xdut.xch1.inp vref 1e30
Rsn2 xdut.xch2.inn out2 1e30
Rsp2 xdut.xch2.inp vref 1e30
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
let e_inn1 = 1000*abs(v(xdut.xch1.inn)-v(vref))
let e_inp1 = 1000*abs(v(xdut.xch1.inp)-v(vref))
let e_inn2 = 1000*abs(v(xdut.xch2.inn)-v(vref))
let e_inp2 = 1000*abs(v(xdut.xch2.inp)-v(vref))
let vin_err_mv = e_inn1
if e_inp1 > vin_err_mv
  let vin_err_mv = e_inp1
end
if e_inn2 > vin_err_mv
  let vin_err_mv = e_inn2
end
if e_inp2 > vin_err_mv
  let vin_err_mv = e_inp2
end
print vin_err_mv
* ---- 1. input-referred, 1 Hz to 1 kHz (plots noise1 to noise8)
noise v(out1) vp1 dec 20 1 1k 20
let vn_out_uvrms_ch1 = 1e6*inoise_total
write contrib1.raw
noise v(out1,vref) vp1 dec 20 1 1k
let vn_ref_uvrms_ch1 = 1e6*inoise_total
noise v(out2) vp2 dec 20 1 1k 20
let vn_out_uvrms_ch2 = 1e6*inoise_total
write contrib2.raw
noise v(out2,vref) vp2 dec 20 1 1k
let vn_ref_uvrms_ch2 = 1e6*inoise_total
let vn_in_uvrms_ch1 = noise2.vn_out_uvrms_ch1
if noise4.vn_ref_uvrms_ch1 > vn_in_uvrms_ch1
  let vn_in_uvrms_ch1 = noise4.vn_ref_uvrms_ch1
end
let vn_in_uvrms_ch2 = noise6.vn_out_uvrms_ch2
if noise8.vn_ref_uvrms_ch2 > vn_in_uvrms_ch2
  let vn_in_uvrms_ch2 = noise8.vn_ref_uvrms_ch2
end
let vn_in_uvrms = vn_in_uvrms_ch1
if vn_in_uvrms_ch2 > vn_in_uvrms
  let vn_in_uvrms = vn_in_uvrms_ch2
end
let vn_out_uvrms_ch1 = noise2.vn_out_uvrms_ch1
let vn_ref_uvrms_ch1 = noise4.vn_ref_uvrms_ch1
let vn_out_uvrms_ch2 = noise6.vn_out_uvrms_ch2
print vn_out_uvrms_ch1 vn_ref_uvrms_ch1 vn_out_uvrms_ch2 vn_ref_uvrms_ch2
print vn_in_uvrms_ch1 vn_in_uvrms_ch2 vn_in_uvrms
* ---- 2. frozen-noise estimate, 1 Gohm and k Gohm: rn/rp = 1, 3, 10, 1/3, 1/10, channel 1 then
* channel 2 at each (plots noise9 to noise28, the spectra in the odd ones)
alter rsn1 = 1g
alter rsn2 = 1g
alter rsp1 = 1g
alter rsp2 = 1g
noise v(out1) vp1 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn1
let rp = onoise_total_rsp1
noise v(out2) vp2 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn2
let rp = onoise_total_rsp2
alter rsn1 = 3g
alter rsn2 = 3g
alter rsp1 = 1g
alter rsp2 = 1g
noise v(out1) vp1 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn1
let rp = onoise_total_rsp1
noise v(out2) vp2 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn2
let rp = onoise_total_rsp2
alter rsn1 = 10g
alter rsn2 = 10g
alter rsp1 = 1g
alter rsp2 = 1g
noise v(out1) vp1 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn1
let rp = onoise_total_rsp1
noise v(out2) vp2 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn2
let rp = onoise_total_rsp2
alter rsn1 = 1g
alter rsn2 = 1g
alter rsp1 = 3g
alter rsp2 = 3g
noise v(out1) vp1 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn1
let rp = onoise_total_rsp1
noise v(out2) vp2 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn2
let rp = onoise_total_rsp2
alter rsn1 = 1g
alter rsn2 = 1g
alter rsp1 = 10g
alter rsp2 = 10g
noise v(out1) vp1 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn1
let rp = onoise_total_rsp1
noise v(out2) vp2 dec 20 1m 100meg 1
let tot = onoise_total
let rn = onoise_total_rsn2
let rp = onoise_total_rsp2
* ngspice's totals (V rms at OUT; channel 1's also by resistor) and the spectra (V/sqrt(Hz)),
* columns by ratio and channel
setplot noise27
let t_eq_ch1 = noise10.tot
let t_rn3_ch1 = noise14.tot
let t_rn10_ch1 = noise18.tot
let t_rp3_ch1 = noise22.tot
let t_rp10_ch1 = noise26.tot
let t_eq_ch2 = noise12.tot
let t_rn3_ch2 = noise16.tot
let t_rn10_ch2 = noise20.tot
let t_rp3_ch2 = noise24.tot
let t_rp10_ch2 = noise28.tot
print t_eq_ch1 t_rn3_ch1 t_rn10_ch1 t_rp3_ch1 t_rp10_ch1 t_eq_ch2 t_rn3_ch2 t_rn10_ch2 t_rp3_ch2 t_rp10_ch2 > frozen_total.txt
let rn_eq_ch1 = noise10.rn
let rp_eq_ch1 = noise10.rp
let rn_rn3_ch1 = noise14.rn
let rp_rn3_ch1 = noise14.rp
let rn_rn10_ch1 = noise18.rn
let rp_rn10_ch1 = noise18.rp
let rn_rp3_ch1 = noise22.rn
let rp_rp3_ch1 = noise22.rp
let rn_rp10_ch1 = noise26.rn
let rp_rp10_ch1 = noise26.rp
print rn_eq_ch1 rp_eq_ch1 rn_rn3_ch1 rp_rn3_ch1 rn_rn10_ch1 rp_rn10_ch1 rn_rp3_ch1 rp_rp3_ch1 rn_rp10_ch1 rp_rp10_ch1 >> frozen_total.txt
let s_eq_ch1 = noise9.onoise_spectrum
let s_rn3_ch1 = noise13.onoise_spectrum
let s_rn10_ch1 = noise17.onoise_spectrum
let s_rp3_ch1 = noise21.onoise_spectrum
let s_rp10_ch1 = noise25.onoise_spectrum
let s_eq_ch2 = noise11.onoise_spectrum
let s_rn3_ch2 = noise15.onoise_spectrum
let s_rn10_ch2 = noise19.onoise_spectrum
let s_rp3_ch2 = noise23.onoise_spectrum
let s_rp10_ch2 = noise27.onoise_spectrum
wrdata frozen.dat s_eq_ch1 s_rn3_ch1 s_rn10_ch1 s_rp3_ch1 s_rp10_ch1 s_eq_ch2 s_rn3_ch2 s_rn10_ch2 s_rp3_ch2 s_rp10_ch2
.endc
.end
