# ==============================================================================
# check_layout_strap_cut.tcl : ring and shield straps cut in built cells
# ==============================================================================

# Run in Magic after lib/check_layout.tcl and check_layout_mutate.tcl, with
# ::outdir set. Each cut saves a copy as $outdir/NAME.mag.

namespace eval cut {}

# VSS rail of a read cell and the rectangles of one layer centred on it,
# sorted by x: {rail rects}. The rail is the pin label widened to the met1
# run under it, as the check finds strap feet, since a ring block's label
# covers only part of its rail's met1.
proc cut::on_rail {mag layer} {
    set rail {}
    foreach label [dict get $mag labels] {
        lassign $label text on rect port
        if {$text eq "VSS" && $port} {
            set rail $rect
        }
    }
    if {$rail eq ""} {
        error "cut: no VSS pin"
    }
    lassign $rail a b c d
    set run [checklayout::rail_run $rail \
        [checklayout::rects_of $mag $checklayout::met1_types]]
    if {![llength $run]} {
        error "cut: no met1 under the VSS pin"
    }
    lassign $run b d
    set result {}
    foreach rect [checklayout::rects_of $mag $layer] {
        lassign $rect x1 y1 x2 y2
        if {2 * $a <= $x1 + $x2 && $x1 + $x2 <= 2 * $c &&
            2 * $b <= $y1 + $y2 && $y1 + $y2 <= 2 * $d} {
            lappend result $rect
        }
    }
    return [list [list $a $b $c $d] [lsort -integer -index 0 $result]]
}

# li1 strap above the mcon number k (from 0, left to right) on the VSS rail
# cut just above the rail, in a flat copy. Returns the strap's x in nm.
proc cut::ring_strap {src name k} {
    lassign [mutate::start $src $name] mag fixed lambda_nm
    lassign [on_rail $mag viali] rail contacts
    if {[llength $contacts] <= $k} {
        error "cut: fewer than [expr {$k + 1}] mcons on the VSS rail"
    }
    lassign [lindex $contacts $k] x1 y1 x2 y2
    set top [lindex $rail 3]
    mutate::box_nm [expr {$x1 - 50}] [expr {$top + 100}] [expr {$x2 + 50}] [expr {$top + 300}]
    erase locali
    mutate::finish $name $fixed $lambda_nm
    return [expr {($x1 + $x2) / 2}]
}

# The leftmost via1 on the VSS rail of the top cell erased. The copy keeps
# its subcells, so that the instances stay visible to the check.
proc cut::shield_foot {src name} {
    load [file rootname [file normalize $src]]
    lassign [tech lambda] num den
    set lambda_nm [expr {int(round(1000.0 * [cif scale out])) * $den / $num}]
    set mag [checklayout::mag_nm [checklayout::read_mag $src] $lambda_nm]
    lassign [on_rail $mag via1] rail feet
    if {![llength $feet]} {
        error "cut: no via1 on the VSS rail"
    }
    mutate::box_nm {*}[lindex $feet 0]
    erase via1
    save [file join $::outdir $name]
}
