# ==============================================================================
# check_layout_ties.tcl : more ring ties for the small test cell
# ==============================================================================

# Run in Magic with ::outdir set, after check_layout_cell.tcl. Adds three
# ties to each ring of $outdir/cl_small.mag beside the one it has, so that
# every point of each ring's rail side lies within 1.5 um of a tie.

proc draw {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact stack from tap to met1, as in check_layout_cell.tcl
proc tie {contact x y} {
    set x2 [expr {$x + 0.17}]
    set y2 [expr {$y + 0.17}]
    draw li1 [expr {$x - 0.12}] [expr {$y - 0.08}] [expr {$x2 + 0.11}] [expr {$y2 + 0.09}]
    draw $contact $x $y $x2 $y2
    draw mcon $x $y $x2 $y2
}

load [file join $::outdir cl_small]

# met1 strap from each rail over its ring, ending in a tie
foreach x {5.22 7.82 10.82} {
    set a [expr {$x - 0.22}]
    set b [expr {$x + 0.38}]
    draw metal1 $a 0 $b 1.94
    tie mvpsc $x 1.68
    draw metal1 $a 6.42 $b 8.16
    tie mvnsc $x 6.5
}

save [file join $::outdir cl_small]
quit -noprompt
