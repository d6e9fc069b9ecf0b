* loop: stability of the two feedback loops on transistors, by Middlebrook's voltage and current
* injection (Tv from a series source, Ti from a shunt current; T = (Tv Ti - 1)/(Tv + Ti + 2)).
*  - amplifier loop, injected between OA (the OTA output, with the 2 pF MiM of the ADC) and FB (Cf,
*    gt_pr and gt_fs of the inverting side): fast-settle switches open (run, beta ~ 1/107) and
*    closed (settle, beta ~ 1, OUT also loaded by Cin through the switch and 10 kOhm);
*  - the output-side booster loop of gt_ota (cn -> booster -> cascode gate -> cn), injected between
*    cn and the booster's input cnb, in run and in settle mode;
*  - reference follower gt_buf, injected between its out and fb: run mode with no second channel,
*    and fast-settle mode with a second channel's in+ network (10 kOhm + 20 pF) on VREF as well.
* The macro is wired as in gulltail.spice, with the loops opened at the injection sources.
* benches/loop.py (post) takes the least phase margin over every unity crossing and prints the
* gain margins.
.include $ROOT/design/gt_chan.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp ep 0 0.9
Vn en 0 0.9
Rp ep elp 10k
Rn en eln 10k
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
* gulltail, opened
XBIAS vdd 0 ibias pd ib_ota ib_buf ib_spare ib_fs ib_pr gt_bias
XPRB vdd 0 ib_pr vref oa ga gb gt_prb
XRAMP vdd 0 fs ib_fs fsg gt_ramp
XDIV vdd 0 pd raw gt_div
XPRM mid raw ga ga raw raw 0 gt_pr
XFSM mid raw raw fsg vdd 0 gt_fs
XCMID mid 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd 0 mid vfb vref ib_buf pd gt_buf
XCH vdd 0 elp eln oa fb cn cnb vref ib_ota fsg ga gb pd gt_chan
Cw_vref vref 0 20f
XCL oa 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* amplifier loop break: v(fb) - v(oa) = va; ia into fb
Va fb oa 0 ac 0
Ia 0 fb 0 ac 0
* booster loop break (output side of gt_ota): v(cnb) - v(cn) = vc; ic into cnb
Vc cnb cn 0 ac 0
Ic 0 cnb 0 ac 0
* reference loop break: v(vfb) - v(vref) = vb; ib into vfb
Vb vfb vref 0 ac 0
Ib 0 vfb 0 ac 0
* second channel's in+ network on VREF, connected for the loaded case only
Rch2 vref ch2 1e15
XCH2 ch2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=100 mult=100
.nodeset v(xch.inn)={0.389*vdd} v(xch.inp)={0.389*vdd} v(mid)={0.389*vdd} v(oa)={0.389*vdd} v(vref)={0.389*vdd}
* OTA nodes near where they settle: the operating point of these high-gain loops converges from there
.nodeset v(xch.xota.cs)={0.389*vdd+0.5} v(xch.xota.x1)={0.389*vdd+0.3} v(xch.xota.x2)={0.389*vdd+0.3} v(xch.xota.vc)={0.389*vdd-0.1}
.nodeset v(xch.xota.d1)=0.46 v(xch.o1)=0.46 v(cn)=0.35 v(xch.xota.c1)=0.35 v(xch.xota.g5l)=1.0 v(xch.xota.g5r)=1.0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1. run mode, amplifier loop
op
let vddv = v(vdd)
set vddval = "$&vddv"
* saturation margins of gt_buf (review finding R3): Vds - Vdsat of its tail, output-side input
* device and output-side mirror device, at this operating point
let buf_tail_margin_v = v(vdd) - v(xbuf.cs) - abs(@m.xbuf.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let buf_m2_margin_v = v(xbuf.cs) - v(vref) - abs(@m.xbuf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let buf_m4_margin_v = v(vref) - abs(@m.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat])
print buf_tail_margin_v buf_m2_margin_v buf_m4_margin_v
alter va ac = 1
ac dec 40 10 100meg
let tv = -v(oa)/v(fb)
alter va ac = 0
alter ia ac = 1
ac dec 40 10 100meg
let ti = i(va)/(1 - i(va))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_run.dat t_re t_im
alter ia ac = 0
* booster loop, run
alter vc ac = 1
ac dec 40 10 100meg
let tv = -v(cn)/v(cnb)
alter vc ac = 0
alter ic ac = 1
ac dec 40 10 100meg
let ti = i(vc)/(1 - i(vc))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost_run.dat t_re t_im
alter ic ac = 0
* 2. settle mode, amplifier loop
alter vfs dc = $vddval
op
alter va ac = 1
ac dec 40 10 100meg
let tv = -v(oa)/v(fb)
alter va ac = 0
alter ia ac = 1
ac dec 40 10 100meg
let ti = i(va)/(1 - i(va))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_settle.dat t_re t_im
alter ia ac = 0
* booster loop, settle
alter vc ac = 1
ac dec 40 10 100meg
let tv = -v(cn)/v(cnb)
alter vc ac = 0
alter ic ac = 1
ac dec 40 10 100meg
let ti = i(vc)/(1 - i(vc))
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost_settle.dat t_re t_im
alter ic ac = 0
* 3. reference loop, run mode, one channel
alter vfs dc = 0
op
alter vb ac = 1
ac dec 40 10 100meg
let tv = -v(vref)/v(vfb)
alter vb ac = 0
alter ib ac = 1
ac dec 40 10 100meg
let ti = i(vb)/(1 - i(vb))
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_ref_light.dat t_re t_im
alter ib ac = 0
* 4. reference loop, fast-settle mode, second channel's in+ network on VREF
alter vfs dc = $vddval
alter rch2 = 10k
op
alter vb ac = 1
ac dec 40 10 100meg
let tv = -v(vref)/v(vfb)
alter vb ac = 0
alter ib ac = 1
ac dec 40 10 100meg
let ti = i(vb)/(1 - i(vb))
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_ref_heavy.dat t_re t_im
.endc
.end
