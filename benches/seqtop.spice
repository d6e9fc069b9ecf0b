* seqtop: the two-channel macro with gt_seq acting (Icarus through d_cosim), as the MCU wires it
* PD from the deck's source on node pds, FR from node frs, CLK32 from t = 0 (20 ns edges), each
* through 1 kOhm; the electrodes from the deck's sources on ep1 en1 ep2 en2, each through 10 kOhm;
* gt_seq's outputs through 1 kOhm (a standard cell's output resistance) into the macro, the
* window outputs into gt_seq's synchronisers; 2 pF MiM on each OUT (the ADC)
.param tclk={1/32768}
Rpd pds pd 1k
Rfr frs fr 1k
Vclk clks 0 pulse(0 {vdd} 0 20n 20n {tclk/2-20n} {tclk})
Rclk clks clk 1k
Rp1 ep1 elp1 10k
Rn1 en1 eln1 10k
Rp2 ep2 elp2 10k
Rn2 en2 eln2 10k
* gt_seq (rtl/gt_seq_cosim.sv): input vector [ovr2 ovr1 fr pd clk], output vector
* [ready2 ready1 bst2 bst1 rs2 rs1 fs]; bridges with 20 ns edges
.model seq_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10n fall_delay=10n)
Aadc [ovr2 ovr1 fr pd clk] [d_ovr2 d_ovr1 d_fr d_pd d_clk] seq_adc
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gt_seq_cosim.vvp"]
Aseq [d_ovr2 d_ovr1 d_fr d_pd d_clk] [d_rdy2 d_rdy1 d_bst2 d_bst1 d_rs2 d_rs1 d_fs] seq_vlog
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n)
Adac [d_rdy2 d_rdy1 d_bst2 d_bst1 d_rs2 d_rs1 d_fs] [rdy2s rdy1s bst2s bst1s rs2s rs1s fss] seq_dac
Rfs fss fs 1k
Rrs1 rs1s rs1 1k
Rrs2 rs2s rs2 1k
* BST1, BST2 (the boost's, which the macro does not have yet): a wire each
Cbst1 bst1s 0 5f
Cbst2 bst2s 0 5f
Rrdy1 rdy1s ready1 1k
Rrdy2 rdy2s ready2 1k
* READY's wire to the MCU; the window outputs' wire to the synchronisers
Crdy1 ready1 0 5f
Crdy2 ready2 0 5f
Covr1 ovr1 0 20f
Covr2 ovr2 0 20f
Xdut vdd 0 elp1 eln1 out1 elp2 eln2 out2 vref ibias pd fs rs1 rs2 ovr1 ovr2 gulltail
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
XCL2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 mult=10
