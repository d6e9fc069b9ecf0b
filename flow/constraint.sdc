# gt_seq constraints
current_design gt_seq

# CLK32, 32.768 kHz
set clk_period 30517.578
create_clock -name clk32 -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk32]

# PD: asynchronous to CLK32 (the MCU writes it from its own clock). gt_seq tolerates a release
# anywhere in a period (at worst one edge lost, rtl/gt_seq.sv), so no edge relation is claimed:
# half a period, early and late, asks only that the pin-to-flop path be far shorter than that.
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk32 [get_ports pd]
set_input_delay -min [expr {0.5 * $clk_period}] -clock clk32 [get_ports pd]

# FS drives gt_ramp (a ~280 us analog release) and READY is read by the MCU through its own
# synchroniser: either is good within half a period, and needs no hold margin.
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk32 [get_ports {fs ready}]
set_output_delay -min 0 -clock clk32 [get_ports {fs ready}]
set_load 0.01 [get_ports {fs ready}]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
