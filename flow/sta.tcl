foreach liberty $::env(SAR_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(SAR_NETLIST)
link_design trim_sar
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SAR_SPEF)

# The derate is set again here, so that the figures do not depend on the sdc keeping it.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
