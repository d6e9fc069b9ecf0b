* model blocks: small-signal runs of the Gull-Tail macro for the model's fit (model/fit.py)
* The model is one channel's: the whole two-channel macro runs, both channels biased and loaded,
* and channel 1 is read (OUT1, ELP1, ELN1); channel 2's electrodes stay quiet.
* One operating point in run mode, as the psrr bench: the differential gain (OUT - VREF) from
* 0.1 Hz to 1 MHz, 1 V ac on the VDD pin, then on the VSS pin (read as OUT - VREF), the
* input-referred noise from ELP, and the differential gain with FS = 1 (fast-settle mode).
* Each transfer is written as its real and imaginary parts.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18 itl1=2000
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Xref vdd ibias mcu_ibias
Vp ep1 0 dc 0.9 ac 0.5
Vn en1 0 dc 0.9 ac 0.5 180
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 dc 0.9
Vn2 en2 0 dc 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
Vpd pds vss 0
Rpd pds pd 1k
Vfs fss vss 0
Rfs fss fs 1k
* gt_seq's outputs in run mode: no restore, no boost
.include $ROOT/benches/runmode.spice
Xdut vdd vss elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.include $ROOT/benches/opstart.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddval = "$&vddv"
let vref_v = v(vref) - v(vss)
let vdd_v = v(vdd) - v(vss)
let vin_err_mv = 1000*abs(v(xdut.xch1.inn)-v(vref))
if 1000*abs(v(xdut.xch1.inp)-v(vref)) > vin_err_mv
  let vin_err_mv = 1000*abs(v(xdut.xch1.inp)-v(vref))
end
print vref_v vdd_v vin_err_mv
* differential
ac dec 20 0.1 1meg
let hr = real(v(out1) - v(vref))
let hi = imag(v(out1) - v(vref))
wrdata diff.dat hr hi
* VDD pin
alter vp ac = 0
alter vn ac = 0
alter vdd ac = 1
ac dec 20 10 1meg
let hr = real(v(out1) - v(vref))
let hi = imag(v(out1) - v(vref))
wrdata vdd.dat hr hi
* VSS pin
alter vdd ac = 0
alter vss ac = 1
ac dec 20 10 1meg
let hr = real(v(out1) - v(vref))
let hi = imag(v(out1) - v(vref))
wrdata vss.dat hr hi
* input-referred noise from ELP (gain 100 from one electrode)
alter vss ac = 0
alter vp ac = 1
noise v(out1,vref) vp dec 20 1 10k
setplot previous
wrdata noise.dat inoise_spectrum
* fast-settle mode
alter vfs dc = $vddval
alter vp ac = 0.5
alter vn ac = 0.5
op
ac dec 10 10 1k
let hr = real(v(out1) - v(vref))
let hi = imag(v(out1) - v(vref))
wrdata fs.dat hr hi
.endc
.end
