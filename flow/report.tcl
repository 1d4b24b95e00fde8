# corners and the routed block
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# The project's SDC is read rather than the copy that the flow writes back,
# to be sure that the 5 % derate is in force.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# slack at each corner
set figures {}
foreach corner $::env(CORNERS) {
    lappend figures "setup $corner [sta::worst_slack -corner $corner -max]"
    lappend figures "hold $corner [sta::worst_slack -corner $corner -min]"
}

# detailed router markers
set block [ord::get_db_block]
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
    error "the routed block holds no marker category from the detailed router"
}
lappend figures "route_drc [$markers getMarkerCount]"

lappend figures "antenna_nets [check_antennas]"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
lappend figures "unrouted_nets $unrouted"

set file [open $::env(REPORTS_DIR)/flow_figures.txt w]
puts $file [join $figures \n]
close $file
