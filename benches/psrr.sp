* psrr: supply and common-mode rejection of the two-channel Gull-Tail macro
* Small-signal runs at one operating point, every reading taken against the macro's VSS:
*  1. differential gain of each channel: its electrodes +-0.5 V ac through 2 x 10 kOhm, the other
*     channel quiet;
*  2. 1 V ac on the VDD pin (the MCU's reference rides on the same VDD);
*  3. 1 V ac on the VSS pin, the electrodes staying at the bench's ground;
*  4. 1 V ac common mode on all four electrodes through their 10 kOhm.
* Each of 2 to 4 is read on OUTn and on OUTn - VREF of both channels; benches/psrr.py (post) prints
* every reading, each channel's worst of its four supply readings at 1 kHz (input-referred by its
* own gain) and at 100 kHz, the worse channel's under psrr_in_1k_db and sor_100k_db, and the
* common-mode rejection at 50 Hz (cmrr_50_db), likewise.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 dc 0 ac 0
Xref vdd ibias mcu_ibias
Vp1 ep1 0 dc 0.9 ac 0.5
Vn1 en1 0 dc 0.9 ac 0.5 180
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 dc 0.9 ac 0
Vn2 en2 0 dc 0.9 ac 0 180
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
* 1. differential, channel 1 then channel 2
ac dec 20 10 1meg
let a_diff1 = mag(v(out1) - v(vss))
alter vp1 ac = 0
alter vn1 ac = 0
alter vp2 ac = 0.5
alter vn2 ac = 0.5
ac dec 20 10 1meg
let a_diff2 = mag(v(out2) - v(vss))
* 2. VDD pin
alter vp2 ac = 0
alter vn2 ac = 0
alter vdd ac = 1
ac dec 20 10 1meg
let a_vdd_out1 = mag(v(out1) - v(vss))
let a_vdd_outref1 = mag(v(out1) - v(vref))
let a_vdd_out2 = mag(v(out2) - v(vss))
let a_vdd_outref2 = mag(v(out2) - v(vref))
* 3. VSS pin
alter vdd ac = 0
alter vss ac = 1
ac dec 20 10 1meg
let a_vss_out1 = mag(v(out1) - v(vss))
let a_vss_outref1 = mag(v(out1) - v(vref))
let a_vss_out2 = mag(v(out2) - v(vss))
let a_vss_outref2 = mag(v(out2) - v(vref))
* 4. common mode, all four electrodes
alter vss ac = 0
alter vp1 ac = 1
alter vn1 ac = 1
alter vn1 acphase = 0
alter vp2 ac = 1
alter vn2 ac = 1
alter vn2 acphase = 0
ac dec 20 10 1meg
let a_cm_out1 = mag(v(out1) - v(vss))
let a_cm_outref1 = mag(v(out1) - v(vref))
let a_cm_out2 = mag(v(out2) - v(vss))
let a_cm_outref2 = mag(v(out2) - v(vref))
let a_diff1 = ac1.a_diff1
let a_diff2 = ac2.a_diff2
let a_vdd_out1 = ac3.a_vdd_out1
let a_vdd_outref1 = ac3.a_vdd_outref1
let a_vdd_out2 = ac3.a_vdd_out2
let a_vdd_outref2 = ac3.a_vdd_outref2
let a_vss_out1 = ac4.a_vss_out1
let a_vss_outref1 = ac4.a_vss_outref1
let a_vss_out2 = ac4.a_vss_out2
let a_vss_outref2 = ac4.a_vss_outref2
wrdata psrr.dat a_diff1 a_vdd_out1 a_vdd_outref1 a_vss_out1 a_vss_outref1 a_cm_out1 a_cm_outref1 a_diff2 a_vdd_out2 a_vdd_outref2 a_vss_out2 a_vss_outref2 a_cm_out2 a_cm_outref2
.endc
.end
