# gt_seq constraints
current_design gt_seq

# CLK32, 32.768 kHz
set clk_period 30517.578
create_clock -name clk32 -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk32]

# PD, FR: asynchronous to CLK32 (the MCU writes them from its own clock); OVR1, OVR2: from the
# window comparators. gt_seq tolerates a change anywhere in a period (PD: at worst one edge lost;
# FR, OVRn: one first flop each, rtl/gt_seq.sv), so no edge relation is claimed: half a period,
# early and late, asks only that the pin-to-flop path be far shorter than that. PD also enables
# the clock gate (sky130_fd_sc_hd__dlclkp_1), which this times as a clock-gating check.
set async_in [get_ports {pd fr ovr1 ovr2}]
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk32 $async_in
set_input_delay -min [expr {0.5 * $clk_period}] -clock clk32 $async_in

# FS, RSn and BSTn drive the switches' gate ramps and the boost (analog, hundreds of us) and
# READYn is read by the MCU through its own synchroniser: each is good within half a period,
# and needs no hold margin.
set outs [get_ports {fs rs1 rs2 bst1 bst2 ready1 ready2}]
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk32 $outs
set_output_delay -min 0 -clock clk32 $outs
set_load 0.01 $outs

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
