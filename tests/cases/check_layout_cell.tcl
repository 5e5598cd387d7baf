# ==============================================================================
# check_layout_cell.tcl : small two-ring test cell for the layout check
# ==============================================================================

# Run in Magic with ::outdir set. Writes $outdir/cl_small.mag: one NMOS row
# and one PMOS row of four devices each, dummies at both ends tied through
# their gates to the rail, rings tied to the rails, two signal pins and the
# rails on met1 tracks. The n-well top sits exactly 1.0 um inside the top edge.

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

# contact stack from tap to met1
proc tie {contact x y} {
    set x2 [expr {$x + 0.17}]
    set y2 [expr {$y + 0.17}]
    draw li1 [expr {$x - 0.12}] [expr {$y - 0.08}] [expr {$x2 + 0.11}] [expr {$y2 + 0.09}]
    draw $contact $x $y $x2 $y2
    draw mcon $x $y $x2 $y2
}

set width  13.8
set height 8.16
set gates  {4.0 5.6 7.2 8.8}
set ends   {4.0 8.8}

cellname rename (UNNAMED) cl_small
load cl_small

# rails
draw metal1 0 0 $width 0.34
draw metal1 0 [expr {$height - 0.34}] $width $height

# guard ring around NMOS
ring mvpsubdiff 1.8 1.6 12.0 3.6
draw metal1 2.4 0 3.0 1.94
tie mvpsc 2.62 1.68

# NMOS row
draw mvndiff 3.2 2.4 10.6 2.82
foreach x $gates {
    set x2 [expr {$x + 0.5}]
    draw poly $x 2.1 $x2 3.1
    draw mvnmos $x 2.4 $x2 2.82
}

# NMOS dummies tied to VSS
foreach x $ends {
    draw poly $x 2.0 [expr {$x + 0.5}] 2.1
    draw pc [expr {$x + 0.16}] 2.0 [expr {$x + 0.33}] 2.17
    draw li1 [expr {$x + 0.08}] 1.65 [expr {$x + 0.42}] 2.25
    draw mvpsc [expr {$x + 0.16}] 1.7 [expr {$x + 0.33}] 1.87
}
mark group:ndelay comment 3.8 2.0 9.5 3.1

# n-well and guard ring around PMOS
draw nwell 1.5 4.1 12.3 7.16
ring mvnsubdiff 1.9 4.5 11.9 6.76
draw metal1 2.4 6.42 3.0 $height
tie mvnsc 2.62 6.5

# PMOS row
draw mvpdiff 3.2 5.3 10.6 5.72
foreach x $gates {
    set x2 [expr {$x + 0.5}]
    draw poly $x 5.0 $x2 6.0
    draw mvpmos $x 5.3 $x2 5.72
}

# PMOS dummies tied to VDDA
foreach x $ends {
    draw poly $x 6.0 [expr {$x + 0.5}] 6.2
    draw pc [expr {$x + 0.16}] 6.03 [expr {$x + 0.33}] 6.2
    draw li1 [expr {$x + 0.08}] 6.0 [expr {$x + 0.42}] 6.72
    draw mvnsc [expr {$x + 0.16}] 6.5 [expr {$x + 0.33}] 6.67
}
mark group:pdelay comment 3.8 4.95 9.5 6.25

# pins on tracks
draw metal1 4.0 3.84 5.0 3.98
mark IN metal1 4.0 3.84 5.0 3.98 1
draw metal2 6.14 3.7 6.28 4.1
mark OUT metal2 6.14 3.7 6.28 4.1 2
mark VSS metal1 0 0 $width 0.34 3
mark VDDA metal1 0 [expr {$height - 0.34}] $width $height 4

save [file join $::outdir cl_small]
quit -noprompt
