* psrr: input-referred supply rejection of the Gull-Tail macro. Two small-signal runs at the same
* operating point: the differential gain (electrodes +-0.5 V through 2 x 10 kOhm), then the supply
* gain (1 V ac on VDD, electrodes quiet) of OUT and of OUT - VREF. The post script (benches/psrr.py)
* takes the worse of the two at 1 kHz (psrr_in_1k_db) and at 100 kHz (sor_100k_db).
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 dc {vdd} ac 0
* the MCU's reference stays on its own quiet supply: only the macro's VDD pin carries the ripple
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp ep 0 dc 0.9 ac 0.5
Vn en 0 dc 0.9 ac 0.5 180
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
set wr_singlescale
set wr_vecnames
op
let vin_err_mv = 1000*abs(v(xdut.xch.inn)-v(vref))
if 1000*abs(v(xdut.xch.inp)-v(vref)) > vin_err_mv
  let vin_err_mv = 1000*abs(v(xdut.xch.inp)-v(vref))
end
print vin_err_mv
ac dec 20 10 1meg
let a_diff = mag(v(out))
alter vp ac = 0
alter vn ac = 0
alter vdd ac = 1
ac dec 20 10 1meg
let a_out = mag(v(out))
let a_outref = mag(v(out) - v(vref))
let a_diff = ac1.a_diff
wrdata psrr.dat a_diff a_out a_outref
.endc
.end
