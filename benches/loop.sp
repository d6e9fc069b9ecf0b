* loop: stability of the feedback loops of the two-channel macro on transistors, by Middlebrook's
* voltage and current injection (Tv from a series source, Ti from a shunt current;
* T = (Tv Ti - 1)/(Tv + Ti + 2)).
*  - each channel's amplifier loop, injected between OAn (the OTA output, with the 2 pF MiM of the
*    ADC) and FBn (Cf, gt_pr and gt_fs of the inverting side): fast-settle switches open (run,
*    beta ~ 1/107) and closed (settle, beta ~ 1, OUTn also loaded by Cin through the switch and
*    10 kOhm);
*  - each channel's output-side booster loop of gt_ota (cn -> booster -> cascode gate -> cn),
*    injected between cnn and the booster's input cnbn, in run and in settle mode;
*  - the reference follower gt_buf, injected between its out and fb, in run and fast-settle mode
*    (the INP networks are on the restore followers in both);
*  - each channel's restore follower (gt_ovr), injected between rrn and its inverting input rrfn:
*    run mode (its switch open) and fast-settle mode, its channel's INP network (Cin + Cg through
*    the switch and the electrode's 10 kOhm) on rrn.
* The injection sources not in use carry no ac and close their loops. The macro is wired as in
* gulltail.spice, with the loops opened at the injection sources. benches/loop.py (post) takes the
* least phase margin over every unity crossing and prints the gain margins, each channel's and
* the worse.
.include $ROOT/design/gt_chan.spice
.include $ROOT/benches/harness.spice
* itl1: up to 2000 Newton steps for an operating point (some samples of the extracted core
* needed more than 500)
.option gmin=1e-18 itl1=2000
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Xref vsup ibias mcu_ibias
Vp1 ep1 0 0.9
Vn1 en1 0 0.9
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Vp2 ep2 0 0.9
Vn2 en2 0 0.9
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
Vpd pds 0 0
Rpd pds pd 1k
Vfs fss 0 0
Rfs fss fs 1k
* gulltail, opened
XBIAS vdd 0 ibias pd ib_ota1 ib_ota2 ib_buf ib_fs ib_pr ib_ovr1 ib_ovr2 gt_bias
XPRB vdd 0 ib_pr vref oa1 oa2 ga gb1 gb2 kc gt_prb
XRAMP vdd 0 fs rss rss ib_fs fsg fsg1 fsg2 gt_ramp
XDIV vdd 0 pd raw th tl gt_div
XPRM mid raw ga ga raw raw 0 gt_pr
XFSM mid raw raw fsg kc 0 gt_fs
XCMID mid 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 mult=50
XBUF vdd 0 mid vfb vref ib_buf pd gt_buf
XCH1 vdd 0 elp1 eln1 oa1 fb1 cn1 cnb1 vref rr1 ib_ota1 fsg1 kc ga gb1 pd gt_chan
XOVR1 vdd 0 oa1 vref raw th tl ib_ovr1 pd rr1 rrf1 ovr1 gt_ovr
XCH2 vdd 0 elp2 eln2 oa2 fb2 cn2 cnb2 vref rr2 ib_ota2 fsg2 kc ga gb2 pd gt_chan
XOVR2 vdd 0 oa2 vref raw th tl ib_ovr2 pd rr2 rrf2 ovr2 gt_ovr
* gt_seq's restore outputs low (no restore), through 1 kOhm; the window outputs' wire
Vrs rs 0 0
Rrs rs rss 1k
Covr1 ovr1 0 20f
Covr2 ovr2 0 20f
Cw_vref vref 0 30f
XCL1 oa1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 oa2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
* amplifier loop breaks: v(fbn) - v(oan) = van; ian into fbn
Va1 fb1 oa1 0 ac 0
Ia1 0 fb1 0 ac 0
Va2 fb2 oa2 0 ac 0
Ia2 0 fb2 0 ac 0
* booster loop breaks (output side of each gt_ota): v(cnbn) - v(cnn) = vcn; icn into cnbn
Vc1 cnb1 cn1 0 ac 0
Ic1 0 cnb1 0 ac 0
Vc2 cnb2 cn2 0 ac 0
Ic2 0 cnb2 0 ac 0
* restore follower loop breaks: v(rrfn) - v(rrn) = vrn; irn into rrfn
Vr1 rrf1 rr1 0 ac 0
Ir1 0 rrf1 0 ac 0
Vr2 rrf2 rr2 0 ac 0
Ir2 0 rrf2 0 ac 0
* reference loop break: v(vfb) - v(vref) = vb; ib into vfb
Vb vfb vref 0 ac 0
Ib 0 vfb 0 ac 0
.nodeset v(mid)={0.389*vdd} v(vref)={0.389*vdd} v(rr1)={0.389*vdd} v(rr2)={0.389*vdd}
.nodeset v(xch1.inn)={0.389*vdd} v(xch1.inp)={0.389*vdd} v(oa1)={0.389*vdd}
.nodeset v(xch1.xota.cs)={0.389*vdd+0.5} v(xch1.xota.x1)={0.389*vdd+0.3} v(xch1.xota.x2)={0.389*vdd+0.3} v(xch1.xota.vc)={0.389*vdd-0.1}
.nodeset v(xch1.xota.d1)=0.46 v(xch1.o1)=0.46 v(cn1)=0.35 v(xch1.xota.c1)=0.35 v(xch1.xota.g5l)=1.0 v(xch1.xota.g5r)=1.0
.nodeset v(xch2.inn)={0.389*vdd} v(xch2.inp)={0.389*vdd} v(oa2)={0.389*vdd}
.nodeset v(xch2.xota.cs)={0.389*vdd+0.5} v(xch2.xota.x1)={0.389*vdd+0.3} v(xch2.xota.x2)={0.389*vdd+0.3} v(xch2.xota.vc)={0.389*vdd-0.1}
.nodeset v(xch2.xota.d1)=0.46 v(xch2.o1)=0.46 v(cn2)=0.35 v(xch2.xota.c1)=0.35 v(xch2.xota.g5l)=1.0 v(xch2.xota.g5r)=1.0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddval = "$&vddv"
* saturation margins of gt_buf (review finding R3): Vds - Vdsat of its tail, output-side input
* device and output-side mirror device, at this operating point
let buf_tail_margin_v = v(vdd) - v(xbuf.cs) - abs(@m.xbuf.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let buf_m2_margin_v = v(xbuf.cs) - v(vref) - abs(@m.xbuf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let buf_m4_margin_v = v(vref) - abs(@m.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat])
print buf_tail_margin_v buf_m2_margin_v buf_m4_margin_v
* 1. run mode: amplifier and booster loops of each channel
alter va1 ac = 1
ac dec 40 10 100meg
let tv = -v(oa1)/v(fb1)
alter va1 ac = 0
alter ia1 ac = 1
ac dec 40 10 100meg
let ti = i(va1)/(1 - i(va1))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_run_ch1.dat t_re t_im
alter ia1 ac = 0
alter va2 ac = 1
ac dec 40 10 100meg
let tv = -v(oa2)/v(fb2)
alter va2 ac = 0
alter ia2 ac = 1
ac dec 40 10 100meg
let ti = i(va2)/(1 - i(va2))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_run_ch2.dat t_re t_im
alter ia2 ac = 0
alter vc1 ac = 1
ac dec 40 10 100meg
let tv = -v(cn1)/v(cnb1)
alter vc1 ac = 0
alter ic1 ac = 1
ac dec 40 10 100meg
let ti = i(vc1)/(1 - i(vc1))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost_run_ch1.dat t_re t_im
alter ic1 ac = 0
alter vc2 ac = 1
ac dec 40 10 100meg
let tv = -v(cn2)/v(cnb2)
alter vc2 ac = 0
alter ic2 ac = 1
ac dec 40 10 100meg
let ti = i(vc2)/(1 - i(vc2))
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost_run_ch2.dat t_re t_im
alter ic2 ac = 0
* reference loop, run mode: no input network on VREF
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
* restore followers, run mode
alter vr1 ac = 1
ac dec 40 10 100meg
let tv = -v(rr1)/v(rrf1)
alter vr1 ac = 0
alter ir1 ac = 1
ac dec 40 10 100meg
let ti = i(vr1)/(1 - i(vr1))
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_rr_run_ch1.dat t_re t_im
alter ir1 ac = 0
alter vr2 ac = 1
ac dec 40 10 100meg
let tv = -v(rr2)/v(rrf2)
alter vr2 ac = 0
alter ir2 ac = 1
ac dec 40 10 100meg
let ti = i(vr2)/(1 - i(vr2))
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_rr_run_ch2.dat t_re t_im
alter ir2 ac = 0
* 2. settle mode: switches closed
alter vfs dc = $vddval
op
alter va1 ac = 1
ac dec 40 10 100meg
let tv = -v(oa1)/v(fb1)
alter va1 ac = 0
alter ia1 ac = 1
ac dec 40 10 100meg
let ti = i(va1)/(1 - i(va1))
let t = (ac15.tv*ti - 1)/(ac15.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_settle_ch1.dat t_re t_im
alter ia1 ac = 0
alter va2 ac = 1
ac dec 40 10 100meg
let tv = -v(oa2)/v(fb2)
alter va2 ac = 0
alter ia2 ac = 1
ac dec 40 10 100meg
let ti = i(va2)/(1 - i(va2))
let t = (ac17.tv*ti - 1)/(ac17.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_settle_ch2.dat t_re t_im
alter ia2 ac = 0
alter vc1 ac = 1
ac dec 40 10 100meg
let tv = -v(cn1)/v(cnb1)
alter vc1 ac = 0
alter ic1 ac = 1
ac dec 40 10 100meg
let ti = i(vc1)/(1 - i(vc1))
let t = (ac19.tv*ti - 1)/(ac19.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost_settle_ch1.dat t_re t_im
alter ic1 ac = 0
alter vc2 ac = 1
ac dec 40 10 100meg
let tv = -v(cn2)/v(cnb2)
alter vc2 ac = 0
alter ic2 ac = 1
ac dec 40 10 100meg
let ti = i(vc2)/(1 - i(vc2))
let t = (ac21.tv*ti - 1)/(ac21.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost_settle_ch2.dat t_re t_im
alter ic2 ac = 0
* reference loop, fast-settle mode
alter vb ac = 1
ac dec 40 10 100meg
let tv = -v(vref)/v(vfb)
alter vb ac = 0
alter ib ac = 1
ac dec 40 10 100meg
let ti = i(vb)/(1 - i(vb))
let t = (ac23.tv*ti - 1)/(ac23.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_ref_heavy.dat t_re t_im
alter ib ac = 0
* restore followers, settle mode
alter vr1 ac = 1
ac dec 40 10 100meg
let tv = -v(rr1)/v(rrf1)
alter vr1 ac = 0
alter ir1 ac = 1
ac dec 40 10 100meg
let ti = i(vr1)/(1 - i(vr1))
let t = (ac25.tv*ti - 1)/(ac25.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_rr_settle_ch1.dat t_re t_im
alter ir1 ac = 0
alter vr2 ac = 1
ac dec 40 10 100meg
let tv = -v(rr2)/v(rrf2)
alter vr2 ac = 0
alter ir2 ac = 1
ac dec 40 10 100meg
let ti = i(vr2)/(1 - i(vr2))
let t = (ac27.tv*ti - 1)/(ac27.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_rr_settle_ch2.dat t_re t_im
alter ir2 ac = 0
.endc
.end
