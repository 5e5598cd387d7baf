# ==============================================================================
# check_layout_via3_cut.tcl : a shield strap via3 left out
# ==============================================================================

# Run in Magic after lib/check_layout.tcl, check_layout_mutate.tcl and
# check_layout_strap_cut.tcl, with ::outdir set. Saves the copy as
# $outdir/NAME.mag.

# The lowest via3 on the strap column above via1 number k (from 0, left to
# right) of the VSS rail replaced by met3 and met4, so that the strap still
# crosses the shield. The copy keeps its subcells. Returns the via3 centre
# as {x y} in um.
proc cut::shield_via3 {src name k} {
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
    set via [lindex [lsort -integer -index 1 $column] 0]
    mutate::box_nm {*}$via
    erase via3
    paint metal3
    paint metal4
    save [file join $::outdir $name]
    lassign $via x1 y1 x2 y2
    return [list [checklayout::um [expr {($x1 + $x2) / 2.0}]] \
        [checklayout::um [expr {($y1 + $y2) / 2.0}]]]
}
