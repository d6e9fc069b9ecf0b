* ac: differential gain of the two-channel Gull-Tail macro, each channel's electrodes through
* 2 x 10 kOhm, a 2 pF MiM from each OUT to the macro's VSS; VDD and VSS each fed through 10 Ohm, so
* that the supply path the channels share is not ideal. Each channel is driven alone in turn:
* gain_min_db and gain_max_db are the least and greatest over both channels from 20 Hz to 2 kHz
* (each channel's printed beside them), gain_match_1k_db is channel 1's gain less channel 2's at
* 1 kHz, and xtalk_1k_db is the input-referred crosstalk at 1 kHz: the driven channel's input
* over the quiet channel's output divided by the quiet channel's own gain, the worse direction.
* Also the operating point that the small-signal benches share, found with .nodeset and a gmin far
* below the pseudo-resistors' conductance: the four gigaohm inputs must sit at VREF (vin_err_mv),
* and the nodes that drive them through the pseudo-resistors must sit where the inputs do
* (out_offset_mv: the largest of |OUT1 - VREF|, |OUT2 - VREF| and |MID - RAW|).
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdds 0 {vdd}
Rdd vdds vdd 10
Rss vss 0 10
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* electrodes: common mode 0.9 V; the driven channel gets 1 V differential ac (+-0.5 V)
Vp1 ep1 0 dc 0.9 ac 0.5
Vn1 en1 0 dc 0.9 ac 0.5 180
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 dc 0.9 ac 0
Vn2 en2 0 dc 0.9 ac 0 180
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
* logic inputs through a 1 kOhm source resistance: awake, fast-settle switches open (run mode)
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
* gt_seq's outputs in run mode: no restore, no boost
.include $ROOT/benches/runmode.spice
Xdut vdd vss elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
* the ADC's sampling capacitors: 2 pF MiM each, returned to the macro's VSS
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
let vin_err_mv_ch1 = e_inn1
if e_inp1 > vin_err_mv_ch1
  let vin_err_mv_ch1 = e_inp1
end
let vin_err_mv_ch2 = e_inn2
if e_inp2 > vin_err_mv_ch2
  let vin_err_mv_ch2 = e_inp2
end
let vin_err_mv = vin_err_mv_ch1
if vin_err_mv_ch2 > vin_err_mv
  let vin_err_mv = vin_err_mv_ch2
end
let vref_v = v(vref) - v(vss)
let out1_v = v(out1) - v(vss)
let out2_v = v(out2) - v(vss)
* steady state of the gigaohm nodes' drivers: |OUTn - VREF| and |MID - RAW| (leakage times R_PR)
let out_offset_mv_ch1 = 1000*abs(v(out1)-v(vref))
let out_offset_mv_ch2 = 1000*abs(v(out2)-v(vref))
let mid_raw_mv = 1000*abs(v(xdut.mid)-v(xdut.raw))
let out_offset_mv = out_offset_mv_ch1
if out_offset_mv_ch2 > out_offset_mv
  let out_offset_mv = out_offset_mv_ch2
end
if mid_raw_mv > out_offset_mv
  let out_offset_mv = mid_raw_mv
end
print vin_err_mv_ch1 vin_err_mv_ch2 vin_err_mv vref_v out1_v out2_v
print out_offset_mv_ch1 out_offset_mv_ch2 mid_raw_mv out_offset_mv
* 1. channel 1 driven, channel 2 quiet
ac dec 20 1 1meg
let g1 = db(v(out1)-v(vss))
let x21 = db(v(out2)-v(vss))
meas ac gain_min_db_ch1 min g1 from=20 to=2k
meas ac gain_max_db_ch1 max g1 from=20 to=2k
meas ac gain_1k_db_ch1 find g1 at=1k
meas ac gain_100_db_ch1 find g1 at=100
meas ac gain_2_db_ch1 find g1 at=2
meas ac leak_1k_db_ch2 find x21 at=1k
let gdb1 = g1
let gph1 = 180/pi*cph(v(out1)-v(vss))
* 2. channel 2 driven, channel 1 quiet
alter vp1 ac = 0
alter vn1 ac = 0
alter vp2 ac = 0.5
alter vn2 ac = 0.5
ac dec 20 1 1meg
let g2 = db(v(out2)-v(vss))
let x12 = db(v(out1)-v(vss))
meas ac gain_min_db_ch2 min g2 from=20 to=2k
meas ac gain_max_db_ch2 max g2 from=20 to=2k
meas ac gain_1k_db_ch2 find g2 at=1k
meas ac gain_100_db_ch2 find g2 at=100
meas ac gain_2_db_ch2 find g2 at=2
meas ac leak_1k_db_ch1 find x12 at=1k
let gdb2 = g2
let gph2 = 180/pi*cph(v(out2)-v(vss))
* worse channel: the least and the greatest gain over both (channel 1's figures are in plot ac1)
let gain_min_db = ac1.gain_min_db_ch1
if gain_min_db_ch2 < gain_min_db
  let gain_min_db = gain_min_db_ch2
end
let gain_max_db = ac1.gain_max_db_ch1
if gain_max_db_ch2 > gain_max_db
  let gain_max_db = gain_max_db_ch2
end
let gain_match_1k_db = ac1.gain_1k_db_ch1 - gain_1k_db_ch2
* crosstalk into the quiet channel n, input-referred by its own gain; the input is 0 dBV
let xtalk_1k_db_ch1 = ac1.gain_1k_db_ch1 - leak_1k_db_ch1
let xtalk_1k_db_ch2 = gain_1k_db_ch2 - ac1.leak_1k_db_ch2
let xtalk_1k_db = xtalk_1k_db_ch1
if xtalk_1k_db_ch2 < xtalk_1k_db
  let xtalk_1k_db = xtalk_1k_db_ch2
end
print gain_min_db gain_max_db gain_match_1k_db xtalk_1k_db_ch1 xtalk_1k_db_ch2 xtalk_1k_db
let gdb1 = ac1.gdb1
let gph1 = ac1.gph1
wrdata ac.dat gdb1 gph1 gdb2 gph2
.endc
.end
