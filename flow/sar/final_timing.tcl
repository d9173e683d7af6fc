# bunting_sar sign-off timing at one corner

# Load the routed design with one corner's Liberty
read_db $::env(SAR_ODB)
foreach lib $::env(SAR_LIBS) {
  read_liberty $lib
}

# Apply the constraints and derate, with the routed parasitics
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SAR_SPEF)

# Report the paths, then the figures that the bench reads
puts "corner $::env(SAR_CORNER)"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
