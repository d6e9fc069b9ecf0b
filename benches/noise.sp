* noise: input-referred noise of the Gull-Tail macro from .noise on transistors, integrated from
* 1 Hz to 1 kHz, at OUT and at OUT - VREF; vn_in_uvrms is the worse. The electrodes' 10 kOhm
* resistors are in the circuit and counted. The input is ELP alone (gain 100 from each electrode).
* Second part, settle mode (FS = 1): the noise that the switches freeze on Cin at release. ngspice
* has no periodic noise analysis and its devices are silent in transient, so this is an estimate
* from .noise: the voltage noise across each Cin (between the electrode plate and the OTA input),
* integrated from 1 Hz to 100 MHz with the switches closed (an upper bound: a soft release filters
* part of it), times Cin/Cf = 100 at OUT, the two sides added in power.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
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
.nodeset v(xdut.xch.inn)={0.389*vdd} v(xdut.xch.inp)={0.389*vdd} v(xdut.mid)={0.389*vdd} v(out)={0.389*vdd} v(vref)={0.389*vdd}
.control
set num_threads=1
op
let vddv = v(vdd)
set vddval = "$&vddv"
let vin_err_mv = 1000*abs(v(xdut.xch.inn)-v(vref))
if 1000*abs(v(xdut.xch.inp)-v(vref)) > vin_err_mv
  let vin_err_mv = 1000*abs(v(xdut.xch.inp)-v(vref))
end
print vin_err_mv
noise v(out) vp dec 20 1 1k
let vn_out_uvrms = 1e6*noise2.inoise_total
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
noise v(xdut.xch.inn,eln) vp dec 10 1 100meg
set vfzn = "$&onoise_total"
noise v(xdut.xch.inp,elp) vp dec 10 1 100meg
set vfzp = "$&onoise_total"
let vfz_n = $vfzn
let vfz_p = $vfzp
let frozen_out_mvrms = 1000*100*sqrt(vfz_n^2 + vfz_p^2)
let frozen_in_uvrms = 1000*frozen_out_mvrms/100
print frozen_out_mvrms frozen_in_uvrms
.endc
.end
