* supply: supply current of the two-channel Gull-Tail macro from a transient (a failed operating
* point would leave latches and gigaohm nodes anywhere), both channels biased, awake and loaded.
* PD is high from 0 to 300 us, then low. The macro is gulltail_metered (build/bench/, generated
* from design/gulltail.spice by benches/metered.py): the same top level with each block's vdd
* through a 0 V source, so each block's current is printed (i_<block>_ua active, i_<block>_pd_na in
* power-down; the gates' and the IBIAS pin's too). gt_seq's gates
* (the flow's final netlist, build/flow/gt_seq_gates.spice from `make flow`) sit on the macro's VDD
* with CLK32 running throughout and fast restore on (FR = 1, the product's mode), and drive FS and
* RSn and read OVRn (BSTn, for a boost the macro does not have yet, drive a wire): FS falls on the 16th CLK32 edge after PD, ~787 us (fs_fall_us; no
* active figure unless it fell before 1.0 ms). Power-down current is averaged over three whole
* CLK32 periods from 200 us, the active current over 1.0 to 1.2 ms: amplifying, the switches open
* (READY comes ~6 ms later, which the gate netlist would take most of an hour to reach). Each figure
* is the VDD pin plus the IBIAS pin: i_pd_na counts the analog blocks, the IBIAS pin and the gates.
.include $ROOT/design/gt_chan.spice
.include $ROOT/build/bench/gulltail_metered.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/flow/gt_seq_gates.spice
.option gmin=1e-18
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibs mcu_ibias
* ammeter on the IBIAS pin: i(vmi) flows into the pin
Vmi ibs ibias 0
Vp1 ep1 0 0.9
Vn1 en1 0 0.9
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
* logic with real edges (20 ns) through 1 kOhm
Vpd pds 0 pulse({vdd} 0 300u 20n 20n 1 2)
Rpd pds pd 1k
* CLK32, a rising edge 1 us before PD falls: the latest release. Each 20 ns edge is drawn in
* 0.25 ns points so that ngspice steps through the gates' switching: with its own step control
* a flip-flop's loop can settle within one time step and count wrong (the kit's cell netlists
* carry only the transistors' own charge)
.param tclk={1/32768}
Vck ck 0 pwl(
+ 0.00n 0 0.25n 0.0125 0.50n 0.025 0.75n 0.0375 1.00n 0.05 1.25n 0.0625 1.50n 0.075 1.75n 0.0875
+ 2.00n 0.1 2.25n 0.1125 2.50n 0.125 2.75n 0.1375 3.00n 0.15 3.25n 0.1625 3.50n 0.175 3.75n 0.1875
+ 4.00n 0.2 4.25n 0.2125 4.50n 0.225 4.75n 0.2375 5.00n 0.25 5.25n 0.2625 5.50n 0.275 5.75n 0.2875
+ 6.00n 0.3 6.25n 0.3125 6.50n 0.325 6.75n 0.3375 7.00n 0.35 7.25n 0.3625 7.50n 0.375 7.75n 0.3875
+ 8.00n 0.4 8.25n 0.4125 8.50n 0.425 8.75n 0.4375 9.00n 0.45 9.25n 0.4625 9.50n 0.475 9.75n 0.4875
+ 10.00n 0.5 10.25n 0.5125 10.50n 0.525 10.75n 0.5375 11.00n 0.55 11.25n 0.5625 11.50n 0.575 11.75n 0.5875
+ 12.00n 0.6 12.25n 0.6125 12.50n 0.625 12.75n 0.6375 13.00n 0.65 13.25n 0.6625 13.50n 0.675 13.75n 0.6875
+ 14.00n 0.7 14.25n 0.7125 14.50n 0.725 14.75n 0.7375 15.00n 0.75 15.25n 0.7625 15.50n 0.775 15.75n 0.7875
+ 16.00n 0.8 16.25n 0.8125 16.50n 0.825 16.75n 0.8375 17.00n 0.85 17.25n 0.8625 17.50n 0.875 17.75n 0.8875
+ 18.00n 0.9 18.25n 0.9125 18.50n 0.925 18.75n 0.9375 19.00n 0.95 19.25n 0.9625 19.50n 0.975 19.75n 0.9875
+ 20.00n 1 15258.79n 1 15259.04n 0.9875 15259.29n 0.975 15259.54n 0.9625 15259.79n 0.95 15260.04n 0.9375 15260.29n 0.925
+ 15260.54n 0.9125 15260.79n 0.9 15261.04n 0.8875 15261.29n 0.875 15261.54n 0.8625 15261.79n 0.85 15262.04n 0.8375 15262.29n 0.825
+ 15262.54n 0.8125 15262.79n 0.8 15263.04n 0.7875 15263.29n 0.775 15263.54n 0.7625 15263.79n 0.75 15264.04n 0.7375 15264.29n 0.725
+ 15264.54n 0.7125 15264.79n 0.7 15265.04n 0.6875 15265.29n 0.675 15265.54n 0.6625 15265.79n 0.65 15266.04n 0.6375 15266.29n 0.625
+ 15266.54n 0.6125 15266.79n 0.6 15267.04n 0.5875 15267.29n 0.575 15267.54n 0.5625 15267.79n 0.55 15268.04n 0.5375 15268.29n 0.525
+ 15268.54n 0.5125 15268.79n 0.5 15269.04n 0.4875 15269.29n 0.475 15269.54n 0.4625 15269.79n 0.45 15270.04n 0.4375 15270.29n 0.425
+ 15270.54n 0.4125 15270.79n 0.4 15271.04n 0.3875 15271.29n 0.375 15271.54n 0.3625 15271.79n 0.35 15272.04n 0.3375 15272.29n 0.325
+ 15272.54n 0.3125 15272.79n 0.3 15273.04n 0.2875 15273.29n 0.275 15273.54n 0.2625 15273.79n 0.25 15274.04n 0.2375 15274.29n 0.225
+ 15274.54n 0.2125 15274.79n 0.2 15275.04n 0.1875 15275.29n 0.175 15275.54n 0.1625 15275.79n 0.15 15276.04n 0.1375 15276.29n 0.125
+ 15276.54n 0.1125 15276.79n 0.1 15277.04n 0.0875 15277.29n 0.075 15277.54n 0.0625 15277.79n 0.05 15278.04n 0.0375 15278.29n 0.025
+ 15278.54n 0.0125 15278.79n 0 30517.58n 0
+ ) r=0 td={299u-9*tclk}
Eck clks 0 ck 0 {vdd}
Rclk clks clk 1k
* FR from the MCU, through 1 kOhm
Vfr frs 0 {vdd}
Rfr frs fr 1k
Xdut vdd 0 elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail_metered
* sequencer gates on the macro's VDD (through an ammeter); FS from their own output buffer
Vm_seq vdd vdd_seq 0
Xseq vdd_seq 0 clk pd fr ovr1 ovr2 fs rs1 rs2 bst1 bst2 ready1 ready2 gt_seq_gates
* BST1, BST2: a wire each
Cbst1 bst1 0 5f
Cbst2 bst2 0 5f
* READY1, READY2: a short wire each to the MCU
Cready1 ready1 0 10f
Cready2 ready2 0 10f
* half supply, for the FS threshold (draws nothing from vdd)
Ehalf vhalf 0 vdd 0 0.5
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
.control
set num_threads=1
save i(vdd) i(vmi) i(vm_seq) i(v.xdut.vm_xbias) i(v.xdut.vm_xprb) i(v.xdut.vm_xramp) i(v.xdut.vm_xdiv) i(v.xdut.vm_xbuf) i(v.xdut.vm_xch1) i(v.xdut.vm_xch2) i(v.xdut.vm_xovr1) i(v.xdut.vm_xovr2) v(out1) v(out2) v(vref) v(fs) v(vhalf)
tran 1u 1.2m 0 2u
let itot = -i(vdd) + i(vmi)
* power-down: three whole CLK32 periods, so every clock edge is counted once
let t_pd_end = 200e-6 + 3/32768
meas tran i_pd avg itot from=200u to=$&t_pd_end
meas tran i_ibias_pd avg i(vmi) from=200u to=$&t_pd_end
meas tran fs_min_pd min v(fs) from=1u to=300u
meas tran t_fs_fall when v(fs)=v(vhalf) fall=1 td=300u
meas tran fs_max_act max v(fs) from=1.0m to=1.2m
let i_pd_na = 1e9*i_pd
let i_ibias_pd_na = 1e9*i_ibias_pd
let fs_fall_us = 1e6*t_fs_fall
let fs_ok = (fs_fall_us lt 1000) and (fs_min_pd gt 0.9*v(vhalf)[0]*2) and (fs_max_act lt 0.1*v(vhalf)[0]*2)
print i_pd_na i_ibias_pd_na fs_fall_us
* each block's share of the power-down current
foreach blk xbias xprb xramp xdiv xbuf xch1 xch2 xovr1 xovr2
  meas tran ib_pd avg i(v.xdut.vm_$blk) from=200u to=$&t_pd_end
  let i_{$blk}_pd_na = 1e9*ib_pd
  print i_{$blk}_pd_na
end
meas tran iseq_pd avg i(vm_seq) from=200u to=$&t_pd_end
let i_gates_pd_na = 1e9*iseq_pd
print i_gates_pd_na
* the active figure only once the gates have released FS (and held it high in power-down)
if fs_ok
  meas tran i_act avg itot from=1.0m to=1.2m
  let i_active_ua = 1e6*i_act
  print i_active_ua
  meas tran i_ibias_act avg i(vmi) from=1.0m to=1.2m
  let i_ibias_ua = 1e6*i_ibias_act
  print i_ibias_ua
  foreach blk xbias xprb xramp xdiv xbuf xch1 xch2 xovr1 xovr2
    meas tran ib_act avg i(v.xdut.vm_$blk) from=1.0m to=1.2m
    let i_{$blk}_ua = 1e6*ib_act
    print i_{$blk}_ua
  end
  meas tran iseq_act avg i(vm_seq) from=1.0m to=1.2m
  let i_gates_ua = 1e6*iseq_act
  print i_gates_ua
else
  echo "supply: FS did not fall before 1.0 ms, or was not high in power-down: no active figure"
end
.endc
.end
