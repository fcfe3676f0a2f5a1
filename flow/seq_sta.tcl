# ============================================================================
# seq_sta.tcl  --  routed sequencer timed at one Liberty corner
# ============================================================================
set results $::env(SEQ_RESULTS)

foreach library $::env(SEQ_LIBS) {
    read_liberty $library
}
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# ----------------------------------------------------------------------------
# Parasitics at the corner's RC
# ----------------------------------------------------------------------------
# The flow extracts once at the nominal RC. Each corner is extracted again
# with the PDK's maximum (slow) or minimum (fast) rules and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RC_RULES)
write_spef $::env(SEQ_SPEF)
read_spef  $::env(SEQ_SPEF)

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "worst setup slack [format %.4f [worst_slack -max]] ns"
puts "worst hold slack [format %.4f [worst_slack -min]] ns"
exit
