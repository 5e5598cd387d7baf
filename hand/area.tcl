# ==============================================================================
# area.tcl : running area total of the analog macro
# ==============================================================================

namespace eval area {
    variable routing   0.25
    variable threshold 18000.0
    variable limit     20000.0

    # Part, count, estimate per part in um2, and where the estimate comes
    # from. Each line is counted at one level only: a block's measured area
    # replaces the line once the block is laid out, and leaf cells inside it
    # are not added. The DRC-minimum estimates of plan Section 4.5 are scaled
    # by 1.40, the overrun of the laid-out ltg_dcell over its own estimate.
    # The two temperature rings are measured ltg_ring blocks of tiled stages.
    # Only the sensing ring carries samplers; the reference ring carries the
    # load form of the same input devices.
    variable parts {
        ltg_ring        2   2250  {plan Section 4.5, 15 stages of 150 um2}
        skewed_stage    30  73    {plan change review PC-2, weak device 0.5/8, no dummies}
        ltg_sarray      1   1820  {plan Section 4.5 x 1.40}
        ltg_sarray_load 1   560   {plan Section 4.5 x 1.40}
        shifter         10  63    {plan Section 4.5 x 1.40}
        ltg_bias        1   3500  {plan Section 4.5 x 1.40}
    }
}

# ------------------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------------------

# Cell areas from a sign-off report: reads "CELL.area_um2": number pairs of its
# figures. A missing file, or a file with no figures block, is an error.
proc area::measured {report} {
    if {![file exists $report]} {
        error "area: no sign-off report $report"
    }
    set fd [open $report]
    set text [read $fd]
    close $fd
    if {![regexp {"figures"\s*:\s*\{([^\}]*)\}} $text -> block]} {
        error "area: no figures in $report"
    }
    set result {}
    foreach {- cell value} [regexp -all -inline {"([A-Za-z0-9_]+)\.area_um2"\s*:\s*([-+0-9.eE]+)} $block] {
        if {![string is double -strict $value] || $value <= 0} {
            error "area: area of $cell '$value' is not a positive number"
        }
        dict set result $cell $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Total
# ------------------------------------------------------------------------------

# Sums the parts, each at its measured area where one is given, adds the
# routing share, and compares the total with the redraw threshold.
proc area::total {measured {parts ""}} {
    variable routing
    variable threshold
    variable limit
    if {$parts eq ""} {
        set parts $area::parts
    }
    set rows {}
    set sum 0.0
    foreach {part count estimate source} $parts {
        if {![string is integer -strict $count] || $count < 0} {
            error "area: count of $part '$count' is not a whole number"
        }
        if {![string is double -strict $estimate] || $estimate <= 0} {
            error "area: estimate of $part '$estimate' is not a positive number"
        }
        set each $estimate
        if {[dict exists $measured $part]} {
            set each [dict get $measured $part]
            set source "measured"
        }
        set line [expr {$count * $each}]
        set sum [expr {$sum + $line}]
        lappend rows [list $part $count $each $line $source]
    }
    set total [expr {$sum * (1.0 + $routing)}]
    return [dict create rows $rows parts $sum total $total \
        over [expr {$total > $threshold}] threshold $threshold limit $limit]
}

proc area::report {result} {
    set lines {}
    lappend lines [format "%-16s %6s %9s %10s  %s" part count each_um2 total_um2 source]
    foreach row [dict get $result rows] {
        lassign $row part count each line source
        lappend lines [format "%-16s %6d %9.1f %10.1f  %s" $part $count $each $line $source]
    }
    lappend lines [format "%-16s %6s %9s %10.1f" parts "" "" [dict get $result parts]]
    lappend lines [format "%-16s %6s %9s %10.1f  with the routing share" total "" "" [dict get $result total]]
    lappend lines [format "redraw threshold %.0f um2, area limit %.0f um2: %s" \
        [dict get $result threshold] [dict get $result limit] \
        [expr {[dict get $result over] ? "OVER the threshold, the plan is redrawn" : "under the threshold"}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set report [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/lovtherm/report.json"}]
    set result [area::total [area::measured $report]]
    puts [area::report $result]
    exit [dict get $result over]
}
