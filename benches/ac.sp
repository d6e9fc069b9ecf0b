* ac: differential gain of the Gull-Tail macro, electrodes through 2 x 10 kOhm, 2 pF MiM on OUT.
* Also the operating point that the small-signal benches share, found with .nodeset and a gmin far
* below the pseudo-resistors' conductance: the gigaohm inputs must sit at VREF (vin_err_mv), and
* the nodes that drive them through the pseudo-resistors must sit where the inputs do
* (out_offset_mv: the larger of |OUT - VREF| and |MID - RAW|, junction leakage times R_PR).
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
* electrodes: common mode 0.9 V, differential ac 1 V (+-0.5 V), each through 10 kOhm
Vp ep 0 dc 0.9 ac 0.5
Vn en 0 dc 0.9 ac 0.5 180
Rp ep elp 10k
Rn en eln 10k
* logic inputs through a 1 kOhm source resistance: awake, fast-settle switches open (run mode)
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
Xdut vdd 0 elp eln out vref ibias pd fs gulltail
* the ADC's sampling capacitor: 2 pF MiM
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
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
let vref_v = v(vref)
let out_v = v(out)
* steady state of the gigaohm nodes' drivers: |OUT - VREF| and |MID - RAW| (leakage times R_PR)
let out_offset_mv = 1000*abs(v(out)-v(vref))
if 1000*abs(v(xdut.mid)-v(xdut.raw)) > out_offset_mv
  let out_offset_mv = 1000*abs(v(xdut.mid)-v(xdut.raw))
end
print vin_err_mv vref_v out_v out_offset_mv
ac dec 20 1 1meg
let gdb = db(v(out))
meas ac gain_min_db min gdb from=20 to=2k
meas ac gain_max_db max gdb from=20 to=2k
meas ac gain_100_db find gdb at=100
meas ac gain_2_db find gdb at=2
let gph = 180/pi*cph(v(out))
wrdata ac.dat gdb gph
.endc
.end
