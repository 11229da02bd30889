# Slack by corner, unplaced cells and unrouted nets, which the stock reports leave out
set report [open $::env(REPORTS_DIR)/gs_final.rpt w]

# Slack against the committed SDC, with the extracted parasitics read again after its loads
set ::clock_tree_built 1
source $::env(GS_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts $report [format "setup %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
    puts $report [format "hold %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}

set block [ord::get_db_block]
set unplaced 0
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        incr unplaced
    }
}
puts $report "unplaced $unplaced"

set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $report "unrouted $unrouted"
close $report
