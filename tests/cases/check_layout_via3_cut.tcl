# ==============================================================================
# check_layout_via3_cut.tcl : a shield strap via3 left out
# ==============================================================================

# Run in Magic after lib/check_layout.tcl, check_layout_mutate.tcl and
# check_layout_strap_cut.tcl, with ::outdir set. Saves the copy as
# $outdir/NAME.mag.

# The lowest via3 on the strap column above via1 number k (from 0, left to
# right) of the VSS rail, with the read cell: {mag via}.
proc cut::column_via3 {src k} {
    load [file rootname [file normalize $src]]
    lassign [tech lambda] num den
    set lambda_nm [expr {int(round(1000.0 * [cif scale out])) * $den / $num}]
    set mag [checklayout::mag_nm [checklayout::read_mag $src] $lambda_nm]
    lassign [on_rail $mag via1] rail feet
    if {[llength $feet] <= $k} {
        error "cut: fewer than [expr {$k + 1}] via1 on the VSS rail"
    }
    lassign [lindex $feet $k] fx1 fy1 fx2 fy2
    set column {}
    foreach rect [checklayout::rects_of $mag via3] {
        lassign $rect x1 y1 x2 y2
        if {$x1 + $x2 == $fx1 + $fx2} {
            lappend column $rect
        }
    }
    if {![llength $column]} {
        error "cut: no via3 above via1 number $k on the VSS rail"
    }
    return [list $mag [lindex [lsort -integer -index 1 $column] 0]]
}

# via3 replaced by met3 and met4, so that the strap still crosses the
# shield. Returns the via3 centre as {x y} in um.
proc cut::fill_via3 {via} {
    mutate::box_nm {*}$via
    erase via3
    paint metal3
    paint metal4
    lassign $via x1 y1 x2 y2
    return [list [checklayout::um [expr {($x1 + $x2) / 2.0}]] \
        [checklayout::um [expr {($y1 + $y2) / 2.0}]]]
}

# The lowest via3 of strap column k left out. The copy keeps its subcells.
proc cut::shield_via3 {src name k} {
    lassign [column_via3 $src $k] mag via
    set centre [fill_via3 $via]
    save [file join $::outdir $name]
    return $centre
}

# The lowest via3 of strap column k left out, and its shield cut by two met4
# gaps 0.30 um wide, 1 um to the left and right of the via3. The piece
# between the gaps then has no via3 and floats under the strap, since every
# shield of a tiled block runs the whole length and holds several straps.
# The copy keeps its subcells.
proc cut::shield_island {src name k} {
    lassign [column_via3 $src $k] mag via
    lassign $via x1 y1 x2 y2
    foreach {a b} [list [expr {$x1 - 1300}] [expr {$x1 - 1000}] \
                        [expr {$x2 + 1000}] [expr {$x2 + 1300}]] {
        mutate::box_nm $a [expr {$y1 - 100}] $b [expr {$y2 + 100}]
        erase metal4
    }
    set centre [fill_via3 $via]
    save [file join $::outdir $name]
    return $centre
}
