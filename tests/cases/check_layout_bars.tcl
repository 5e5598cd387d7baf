# ==============================================================================
# check_layout_bars.tcl : small block with both rails on ring bars
# ==============================================================================

# Run in Magic with ::outdir set. Writes $outdir/cl_bars.mag and its subcell
# $outdir/cl_bars_part.mag: an NMOS and a PMOS row in the subcell, placed once
# as X1, inside rings of the top cell. The VSS rail lies on the p+ ring's
# bottom bar and the VDDA rail on the n+ ring's top bar, as a ring block lays
# its VSS rail, with empty bands between each rail and its edge. An outline
# label holds the cell edges at 0 and 8.16 um.

proc draw {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mark {name layer x1 y1 x2 y2 {index 0}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index} {
        port make $index
    }
}

# ring of tap with bar width 0.34
proc ring {layer x1 y1 x2 y2} {
    set w 0.34
    draw $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    draw $layer $x1 [expr {$y2 - $w}] $x2 $y2
    draw $layer $x1 $y1 [expr {$x1 + $w}] $y2
    draw $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# bar from x1 to x2 with li1 along it and a contact to met1 every 1.5 um,
# well inside the strap reach
proc ties {contact x1 x2 y} {
    draw li1 $x1 $y $x2 [expr {$y + 0.34}]
    for {set x [expr {$x1 + 0.2}]} {$x + 0.17 <= $x2} {set x [expr {$x + 1.5}]} {
        set x2c [expr {$x + 0.17}]
        draw $contact $x [expr {$y + 0.085}] $x2c [expr {$y + 0.255}]
        draw mcon $x [expr {$y + 0.085}] $x2c [expr {$y + 0.255}]
    }
}

set width  13.8
set height 8.16
set gates  {4.0 5.6 7.2 8.8}

# ------------------------------------------------------------------------------
# Subcell
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) cl_bars_part
load cl_bars_part

foreach x $gates {
    set x2 [expr {$x + 0.5}]
    draw poly $x 2.1 $x2 3.1
    draw mvnmos $x 2.4 $x2 2.82
    draw poly $x 5.0 $x2 6.0
    draw mvpmos $x 5.3 $x2 5.72
}
draw mvndiff 3.2 2.4 10.6 2.82
draw mvpdiff 3.2 5.3 10.6 5.72
save [file join $::outdir cl_bars_part]

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

load cl_bars
getcell cl_bars_part child 0um 0um parent 0um 0um
identify X1

# p+ ring, its bottom bar under the VSS rail
ring mvpsubdiff 1.8 1.185 12.0 3.6
ties mvpsc 1.8 12.0 1.185
draw metal1 0 1.12 $width 1.48

# n-well and n+ ring, its top bar under the VDDA rail
draw nwell 1.5 4.1 12.3 7.16
ring mvnsubdiff 1.9 4.5 11.9 6.79
ties mvnsc 1.9 11.9 6.45
draw metal1 0 6.45 $width 6.79

# rail labels on met1 tracks, and the outline
mark VSS metal1 0 1.12 $width 1.26 1
mark VDDA metal1 0 6.56 $width 6.70 2
mark outline comment 0 0 $width $height

save [file join $::outdir cl_bars]
quit -noprompt
