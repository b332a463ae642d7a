set results $::env(RESULTS_DIR)
set side $::env(SLACK_SIDE)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)

# constraints, then parasitics
set ::clock_tree_built 1
source $::env(WAKESEQ_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay $side -group_path_count 5 -fields {slew cap input_pins} -digits 3 \
    > $::env(REPORT_FILE)

# an unconstrained design reports infinite slack
set slack [sta::worst_slack_cmd $side]
if {abs($slack) >= 1e20} {
    puts stderr "no constrained $side path in 6_final.odb"
    exit 1
}
puts "$::env(FIGURE) = [format %.3f [sta::time_sta_ui $slack]]"
