# ==============================================================================
# placement_search.tcl : least clean gap of a cell to kit cells
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] placement.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh lib/placement_search.tcl CELL ?SIDE ...?"
    exit 2
}
set cell  [lindex $argv 0]
set sides [lrange $argv 1 end]
if {![llength $sides]} {
    set sides $placement::sides
}

# one arrangement, logged
proc clean_at {cell side gap} {
    set dir [file join $placement::root build placement search $cell [format %s_%.3f $side $gap]]
    set verdict [placement::judge [placement::run $cell $side $gap -dir $dir]]
    puts [format "  %-6s %.3f um  %s" $side $gap [placement::describe $verdict]]
    flush stdout
    return [dict get $verdict clean]
}

set status 0
foreach side $sides {
    if {[catch {placement::least_gap [list clean_at $cell $side] 0.0 3.0 0.1 0.005} gap]} {
        puts "$cell $side: $gap"
        set status 1
        continue
    }
    puts "$cell $side: least clean gap $gap um"
}
exit $status
