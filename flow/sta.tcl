# gt_seq sign-off timing, one corner
# env: STA_LIB (one corner's Liberty), STA_RESULTS (the flow's results folder), STA_SDC
read_liberty $env(STA_LIB)
read_verilog $env(STA_RESULTS)/6_final.v
link_design gt_seq
read_spef $env(STA_RESULTS)/6_final.spef
# the flow's own constraints, with the 5% derate, clocks propagated
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
