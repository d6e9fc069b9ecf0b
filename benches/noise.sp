* noise: input-referred noise of the Gull-Tail macro from .noise on transistors, integrated from
* 1 Hz to 1 kHz, at OUT and at OUT - VREF; vn_in_uvrms is the worse. The electrodes' 10 kOhm
* resistors are in the circuit and counted. The input is ELP alone (gain 100 from each electrode).
* Second part, settle mode (FS = 1): the noise that the switches freeze on Cin at release. ngspice
* has no periodic noise analysis and its devices are silent in transient, so this is an estimate
* from .noise: the spectrum of the differential voltage on the two Cin, (INP - ELP) - (INN - ELN),
* with the switches closed (VREF's noise is common to both and cancels) is written to frozen.dat,
* and benches/noise.py (gulltail.frozen) filters it by the release: a switch stops following once
* R_on Cin exceeds the time its resistance takes to grow one e-fold, t_e = n kT/q / (slope of its
* gate ramp), so the frozen part is the spectrum through one pole at 1/(2 pi t_e), plus kT/Cin for
* each switch; noise slower than the settle window stays at the OTA's input after release and
* cancels. The ramp slope comes from a transient of a second gt_bias and gt_ramp (with three gt_fs
* as load) in this deck. frozen_hard_out_mvrms is the same spectrum unfiltered to 100 MHz.
* The first analysis keeps each source's total (pts_per_summary), written to contrib.raw: the post
* prints the contributions by block and by device (review finding R9).
* Edq/Edq2 are noiseless probes of the bench (a sum of two differences), not part of the macro.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp ep 0 dc 0.9 ac 1
Vn en 0 dc 0.9
Rp ep elp 10k
Rn en eln 10k
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
Xdut vdd 0 elp eln out vref ibias pd fs gulltail
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* the gate ramp alone, for its slope: a second bias block and ramp, loaded by three switches at VREF
Xref2 vsup ibias2 mcu_ibias
XB2 vdd 0 ibias2 0 b2_ota b2_buf b2_spare b2_fs b2_pr gt_bias
XR2 vdd 0 fs2 b2_fs g2 gt_ramp
Vfs2 fs2s 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
Rfs2 fs2s fs2 1k
Vr2 r2 0 {0.389*vdd}
* probe: v(dq) = (INP - ELP) - (INN - ELN)
Edq dq1 0 xdut.xch.inp elp 1
Edq2 dq dq1 eln xdut.xch.inn 1
XS21 r2 r2 r2 g2 vdd 0 gt_fs
XS22 r2 r2 r2 g2 vdd 0 gt_fs
XS23 r2 r2 r2 g2 vdd 0 gt_fs
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddval = "$&vddv"
let vin_err_mv = 1000*abs(v(xdut.xch.inn)-v(vref))
if 1000*abs(v(xdut.xch.inp)-v(vref)) > vin_err_mv
  let vin_err_mv = 1000*abs(v(xdut.xch.inp)-v(vref))
end
print vin_err_mv
noise v(out) vp dec 20 1 1k 20
let vn_out_uvrms = 1e6*noise2.inoise_total
* every source's integrated input-referred noise, for benches/noise.py (contributions by device)
set filetype=ascii
write contrib.raw
noise v(out,vref) vp dec 20 1 1k
let vn_outref_uvrms = 1e6*inoise_total
let vn_in_uvrms = vn_outref_uvrms
if noise2.vn_out_uvrms > vn_outref_uvrms
  let vn_in_uvrms = noise2.vn_out_uvrms
end
print noise2.vn_out_uvrms vn_outref_uvrms vn_in_uvrms
* settle mode: switches closed
alter vfs dc = $vddval
op
noise v(dq) vp dec 20 1 100meg
let frozen_hard_out_mvrms = 1000*100*onoise_total
print frozen_hard_out_mvrms
setplot noise5
wrdata frozen.dat onoise_spectrum
* the ramp's slope
tran 0.5u 400u
wrdata ramp.dat v(g2) v(r2)
.endc
.end
