* supply: supply current of the Gull-Tail macro from a transient (a failed operating point would
* leave latches and gigaohm nodes anywhere). PD is high from 0 to 300 us (power-down current,
* averaged over 200 to 300 us), then low; FS is held high until 800 us as the sequencer would, and
* the active current is averaged over 1.0 to 1.2 ms. Each figure is the VDD pin plus the IBIAS pin.
* The sequencer's gates are not in this deck yet: i_pd_na counts the analog blocks and the IBIAS pin.
.include $ROOT/design/gt_chan.spice
.include $ROOT/design/gulltail.spice
.include $ROOT/benches/harness.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibs mcu_ibias
* ammeter on the IBIAS pin: i(vmi) flows into the pin
Vmi ibs ibias 0
Vp ep 0 0.9
Vn en 0 0.9
Rp ep elp 10k
Rn en eln 10k
* logic with real edges (20 ns) through 1 kOhm
Vpd pds 0 pulse({vdd} 0 300u 20n 20n 1 2)
Rpd pds pd 1k
Vfs fss 0 pulse({vdd} 0 800u 20n 20n 1 2)
Rfs fss fs 1k
Xdut vdd 0 elp eln out vref ibias pd fs gulltail
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.control
set num_threads=1
save i(vdd) i(vmi) v(out) v(vref)
tran 1u 1.2m 0 2u
let itot = -i(vdd) + i(vmi)
meas tran i_pd avg itot from=200u to=300u
meas tran i_act avg itot from=1.0m to=1.2m
meas tran i_ibias_pd avg i(vmi) from=200u to=300u
let i_pd_na = 1e9*i_pd
let i_active_ua = 1e6*i_act
let i_ibias_pd_na = 1e9*i_ibias_pd
print i_pd_na i_active_ua i_ibias_pd_na
.endc
.end
