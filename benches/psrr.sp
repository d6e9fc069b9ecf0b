* psrr: supply and common-mode rejection of the Gull-Tail macro
* Small-signal runs at one operating point, every reading taken against the macro's VSS:
*  1. differential gain: electrodes +-0.5 V ac through 2 x 10 kOhm;
*  2. 1 V ac on the VDD pin (the MCU's reference rides on the same VDD);
*  3. 1 V ac on the VSS pin, the electrodes staying at the bench's ground;
*  4. 1 V ac common mode on both electrodes through their 10 kOhm.
* Each of 2 to 4 is read on OUT and on OUT - VREF; benches/psrr.py (post) prints every reading,
* the worst of the four supply readings at 1 kHz (psrr_in_1k_db) and at 100 kHz (sor_100k_db),
* and the common-mode rejection at 50 Hz (cmrr_50_db).
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Xref vdd ibias mcu_ibias
Vp ep 0 dc 0.9 ac 0.5
Vn en 0 dc 0.9 ac 0.5 180
Rp ep elp 10k
Rn en eln 10k
Vpd pds vss 0
Rpd pds pd 1k
Vfs fss vss 0
Rfs fss fs 1k
Xdut vdd vss elp eln out vref ibias pd fs gulltail
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.include $ROOT/benches/opstart.spice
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
* 1. differential
ac dec 20 10 1meg
let a_diff = mag(v(out) - v(vss))
* 2. VDD pin
alter vp ac = 0
alter vn ac = 0
alter vdd ac = 1
ac dec 20 10 1meg
let a_vdd_out = mag(v(out) - v(vss))
let a_vdd_outref = mag(v(out) - v(vref))
* 3. VSS pin
alter vdd ac = 0
alter vss ac = 1
ac dec 20 10 1meg
let a_vss_out = mag(v(out) - v(vss))
let a_vss_outref = mag(v(out) - v(vref))
* 4. common mode
alter vss ac = 0
alter vp ac = 1
alter vn ac = 1
alter vn acphase = 0
ac dec 20 10 1meg
let a_cm_out = mag(v(out) - v(vss))
let a_cm_outref = mag(v(out) - v(vref))
let a_diff = ac1.a_diff
let a_vdd_out = ac2.a_vdd_out
let a_vdd_outref = ac2.a_vdd_outref
let a_vss_out = ac3.a_vss_out
let a_vss_outref = ac3.a_vss_outref
wrdata psrr.dat a_diff a_vdd_out a_vdd_outref a_vss_out a_vss_outref a_cm_out a_cm_outref
.endc
.end
