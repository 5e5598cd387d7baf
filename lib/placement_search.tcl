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
set started [clock seconds]
set folder  [file join $placement::root build placement search $cell]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The layout and its LEF are searched in copies, so that a rebuild during
# the search cannot mix two layouts.
proc contents {path} {
    set fd [open $path rb]
    set data [read $fd]
    close $fd
    return $data
}

set sources [dict create \
    gds [file join $placement::root build gds $cell.gds] \
    lef [file join $placement::root cells $cell $cell.lef]]
set copies {}
file mkdir [file join $folder inputs]
dict for {kind path} $sources {
    if {![file exists $path]} {
        puts stderr "placement_search: no $kind $path"
        exit 1
    }
    set copy [file join $folder inputs [file tail $path]]
    file copy -force $path $copy
    dict set copies $kind $copy
    puts [format "%s: %s, %d bytes, written %s" $kind $path [file size $path] \
              [clock format [file mtime $path] -format {%Y-%m-%d %H:%M:%S}]]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Magic runs at once, and one round of arrangements, logged
set jobs 2
proc round {cell requests} {
    global folder copies jobs
    set runs {}
    foreach request $requests {
        lassign $request side gap
        lappend runs [list $cell $side $gap -dir [file join $folder [format %s_%.3f $side $gap]] \
            -gds [dict get $copies gds] -lef [dict get $copies lef]]
    }
    set answers {}
    foreach request $requests outcome [placement::run_all $runs $jobs] {
        lassign $request side gap
        lassign $outcome ok value
        if {$ok} {
            set verdict [placement::judge $value]
            puts [format "  %-6s %.3f um  %s" $side $gap [placement::describe $verdict]]
            lappend answers [list 1 [dict get $verdict clean]]
        } else {
            puts [format "  %-6s %.3f um  not judged: %s" $side $gap $value]
            lappend answers [list 0 $value]
        }
    }
    flush stdout
    return $answers
}

set status 0
set found [placement::least_gaps $sides [list round $cell] 0.0 3.0 0.1 0.005]
foreach side $sides {
    lassign [dict get $found $side] ok gap
    if {!$ok} {
        puts "$cell $side: $gap"
        set status 1
        continue
    }
    puts "$cell $side: least clean gap $gap um"
}

# sources rebuilt meanwhile
dict for {kind path} $sources {
    if {![file exists $path] || [contents $path] ne [contents [dict get $copies $kind]]} {
        puts "$cell: $path changed during the search; the gaps above are for\
              the copy in [file dirname [dict get $copies $kind]]"
        set status 1
    }
}

# ------------------------------------------------------------------------------
# Side table
# ------------------------------------------------------------------------------

# The table is written only after a search of all sides whose inputs did
# not change during it. Each side's arrangement 0.5 um closer is run once
# more, and what it reports becomes what the test holds it to.
set table [file join $folder $cell.place]
file delete -force $table
if {$status} {
    puts "$cell: no side table written"
} elseif {[lsort $sides] ne [lsort $placement::sides]} {
    puts "$cell: no side table written for a search of [join $sides {, }] only"
} else {
    set runs {}
    foreach side $sides {
        set gap [placement::closer [lindex [dict get $found $side] 1]]
        lappend runs [list $cell $side $gap -dir [file join $folder [format %s_%.3f_closer $side $gap]] \
            -gds [dict get $copies gds] -lef [dict get $copies lef]]
    }
    set rows {}
    foreach side $sides run $runs outcome [placement::run_all $runs $jobs] {
        set gap [lindex $run 2]
        lassign $outcome ok value
        if {!$ok} {
            puts [format "  %-6s %.3f um  not judged: %s" $side $gap $value]
            set status 1
            continue
        }
        set verdict [placement::judge $value]
        puts [format "  %-6s %.3f um  %s" $side $gap [placement::describe $verdict]]
        if {[dict get $verdict clean]} {
            puts "$cell $side: clean at $gap um too, so no closer case fails"
            set status 1
            continue
        }
        dict set rows $side [dict create gap [lindex [dict get $found $side] 1] \
            expect [placement::expect_words $verdict]]
    }
    if {$status} {
        puts "$cell: no side table written"
    } else {
        set fd [open $table w]
        puts -nonewline $fd [placement::side_table $cell $rows lib/placement_search.tcl]
        close $fd
        puts "$cell: side table $table"
    }
}
puts "$cell: search time [expr {[clock seconds] - $started}] s"
exit $status
