# Routed timing at both corners

read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(GC_CTRL_ROOT)/flow/gc_ctrl.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# print the worst slack of each corner in ns
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts [format "corner %s setup %.3f hold %.3f" $corner $setup $hold]
}

report_checks -path_delay min_max -group_path_count 3 -format end
