# ==============================================================================
# ltg_ring.tcl : differential ring of N ltg_dcell stages
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib layout.tcl]
source [file join $root lib ring_plan.tcl]

# a wrapper for another size sets cell, stages and generator first
if {![info exists cell]}      { set cell ltg_ring }
if {![info exists stages]}    { set stages 15 }
if {![info exists generator]} { set generator cells/ltg_ring/ltg_ring.tcl }
set stage   ltg_dcell_tile
set started [::tcl::clock::milliseconds]
ringplan::check_stages $stages

# ------------------------------------------------------------------------------
# Stage cell
# ------------------------------------------------------------------------------

set tech [layout::init $cell]

lassign [tech lambda] lnum lden
set lambda_nm [expr {1000.0 * [cif scale out] * $lden / $lnum}]
if {abs($lambda_nm - round($lambda_nm)) > 1e-6} {
    error "ltg_ring: lambda is not a whole number of nanometres ($lambda_nm)"
}
set mag [checklayout::mag_nm \
    [checklayout::read_mag [file join $root build mag $stage.mag]] [expr {int(round($lambda_nm))}]]

# the tile's outline from its FIXED_BBOX
if {![dict exists $mag props FIXED_BBOX]} {
    error "ltg_ring: the stage layout has no FIXED_BBOX"
}
set bbox {}
foreach value [dict get $mag props FIXED_BBOX] {
    if {![string is integer -strict $value]} {
        error "ltg_ring: the stage's FIXED_BBOX is garbled"
    }
    lappend bbox [expr {$value * [dict get $mag unit_nm]}]
}
lassign $bbox bx1 by1 bx2 by2
if {$bx1 != 0 || $by1 != 0} {
    error "ltg_ring: the stage's outline does not start at the origin"
}
set W [expr {$bx2 / 1000.0}]
set H [expr {$by2 / 1000.0}]

# y extent in nm of the met1 rail or bus under the tile's port label, taken
# at the tile's left edge, which no contact or via pad reaches
proc rail_span {mag text} {
    set rect ""
    foreach label [dict get $mag labels] {
        lassign $label name layer box port
        if {$name eq $text && $port} {
            set rect $box
        }
    }
    if {$rect eq ""} {
        error "ltg_ring: the stage has no pin $text"
    }
    lassign $rect x1 y1 x2 y2
    set run [checklayout::rail_run [list 0 $y1 0 $y2] \
                 [checklayout::rects_of $mag $checklayout::met1_types]]
    if {![llength $run]} {
        error "ltg_ring: no met1 at the stage's left edge under its $text pin"
    }
    return $run
}

# y extent in nm of the tile's ring bars of one tap layer
proc ring_span {mag layer} {
    if {![dict exists $mag paint $layer]} {
        error "ltg_ring: the stage has no $layer ring bars"
    }
    lassign [checklayout::bbox [dict get $mag paint $layer]] x1 y1 x2 y2
    return [list $y1 $y2]
}

set vss     [rail_span $mag VSS]
set vdda    [rail_span $mag VDDA]
set pring   [ring_span $mag mvpsubdiff]
set nring   [ring_span $mag mvnsubdiff]
set vss_y   [expr {([lindex $vss 0] + [lindex $vss 1]) / 2}]

# Closing ends: each ring's side bar sits as far in as the standalone
# stage's, and the end is a whole number of sites wide with room for the
# tap-to-diffusion space before the first tile's devices.
set site    [dict get $tech site width]
set ring_x1 [expr {[layout::r keepout] + [layout::r well_enclosure]}]
set reach   [expr {$ring_x1 + [layout::r ring_width] + max([layout::r ndiff_ptap], [layout::r diff_tap]) \
                   - [layout::r tile_margin]}]
set end_w   [expr {int(ceil($reach / $site - 1e-6)) * $site}]
set ringplan::start [expr {round($end_w * 1000)}]

# met3 tracks clear of the keep-out band
set pitch3  [dict get $tech layers met3 pitch]
set offset3 [dict get $tech layers met3 offset]
set tracks3 {}
for {set j 0} {$offset3 + $j * $pitch3 < $H} {incr j} {
    set y [expr {round(($offset3 + $j * $pitch3) * 1000)}]
    if {$y - $ringplan::pad3 / 2 >= $ringplan::keepout &&
        $y + $ringplan::pad3 / 2 <= round($H * 1000) - $ringplan::keepout} {
        lappend tracks3 $y
    }
}

# met4 heights: a VSS shield on the VSS rail's centre line, where a second
# ring stacked mirrored about that line puts its own, and nine steps above
# it. The runs of both chains take the odd steps with VSS shields
# between and outside them, and the pads of the fold and the wrap-around
# take the outer steps, so that no phase wire lies on the shared line.
# A strap climbs to every shield it crosses, so two via3 pads stand one
# step apart; the step is a pad and a space, and the top steps reach into
# the keep-out band, which holds no well there.
set line    $vss_y
set step4   [expr {$ringplan::pad4 + $ringplan::space}]
set band_lo $line
set band_hi [expr {$line + 9 * $step4}]
if {$band_hi + $ringplan::pad3v_h / 2 > round($H * 1000) - $ringplan::keepout / 2} {
    error "ltg_ring: the top met4 step at $band_hi nm comes too close to the VDDA rail"
}
for {set j 0} {$j <= 8} {incr j} {
    set height($j) [expr {$line + ($j + 1) * $step4}]
}
set runs [dict create lower [dict create P $height(1) N $height(7)] \
                      upper [dict create P $height(3) N $height(5)]]
set spares  [list $height(0) $height(8)]
set shields [list $line $height(0) $height(2) $height(4) $height(6) $height(8)]
set strap_x 3000

set landings [ringplan::landings $mag $tracks3]
set plan [ringplan::route $stages [expr {round($W * 1000)}] $landings $runs $spares \
              $band_lo $band_hi]
set ring_w [expr {$stages * $W + 2 * $end_w}]
set straps [ringplan::strap_xs $plan $stages [expr {round($W * 1000)}] $strap_x]
set pieces [ringplan::shields $plan $shields [expr {round($ring_w * 1000)}] $straps]

# ------------------------------------------------------------------------------
# Stages: one loop places each stage and writes its schematic line
# ------------------------------------------------------------------------------

set where {}
foreach entry [ringplan::order $stages] {
    lassign $entry k position mirrored
    dict set where $k [list $position $mirrored]
}

set lines {}
for {set k 1} {$k <= $stages} {incr k} {
    lassign [dict get $where $k] position mirrored
    set x [expr {$end_w + $position * $W}]
    box values [layout::i $x] 0 [layout::i $x] 0
    if {$mirrored} {
        getcell $stage h
    } else {
        getcell $stage
    }
    identify X$k
    lappend lines [ringplan::instance_line $stages $k]
}

file mkdir [file join $root build spice]
set fd [open [file join $root build spice $cell.spice] w]
puts -nonewline $fd [ringplan::schematic $cell $stages $generator $lines]
close $fd

# ------------------------------------------------------------------------------
# Rails and buses over the full width
# ------------------------------------------------------------------------------

set shared {VSS VDDA EN VBN ENB VBP}
foreach label [dict get $mag labels] {
    lassign $label text layer rect port
    if {$text ni $shared || !$port} {
        continue
    }
    lassign $rect x1 y1 x2 y2
    set y1 [expr {$y1 / 1000.0}]
    set y2 [expr {$y2 / 1000.0}]
    lassign [rail_span $mag $text] r1 r2
    layout::paint metal1 0 [expr {$r1 / 1000.0}] $ring_w [expr {$r2 / 1000.0}]
    switch -- $text {
        VSS     { set class inout;  set use ground }
        VDDA    { set class inout;  set use power }
        default { set class input;  set use [expr {[string match VB* $text] ? "analog" : "signal"}] }
    }
    layout::pin $text metal1 0 $y1 $ring_w $y2 $class $use
    set shared [lsearch -all -inline -not -exact $shared $text]
}
if {[llength $shared]} {
    error "ltg_ring: the stage has no pin for $shared"
}

# ------------------------------------------------------------------------------
# Closing ends of both rings
# ------------------------------------------------------------------------------

proc um {value} { return [expr {$value / 1000.0}] }

set ends [list [list $ring_x1 $end_w] [list [expr {$ring_w - $ring_x1}] [expr {$ring_w - $end_w}]]]
foreach end $ends {
    lassign $end x_out x_in
    layout::ring_end p $x_out $x_in [um [lindex $pring 0]] [um [lindex $pring 1]]
    layout::ring_end n $x_out $x_in [um [lindex $nring 0]] [um [lindex $nring 1]]

    # the p+ stub thickened as the tile's bar beyond its NMOS row
    set w [layout::r ring_width]
    set y1 [um [lindex $pring 0]]
    set thick [expr {[layout::r hvi_min] - 2 * [layout::r hvi_grow]}]
    layout::paint mvpsd [expr {$x_out + ($x_in > $x_out ? $w : -$w)}] $y1 $x_in [expr {$y1 + $thick}]

    # the p+ stub under the VSS rail, the n+ stub up to the VDDA rail
    set x [expr {round(($x_out + $x_in) * 100) / 200.0}]
    layout::mcon $x [um $vss_y] 0
    layout::strap [list $x] [um [lindex $nring 1]] [um [expr {([lindex $vdda 0] + [lindex $vdda 1]) / 2}]]
}

# ------------------------------------------------------------------------------
# Feedback wiring: met3 jogs to met4 runs
# ------------------------------------------------------------------------------
set half [expr {$ringplan::wire / 2000.0}]

proc landing {x y} {
    layout::paint_at metal2 [um $x] [um $y] [um $::ringplan::pad2_w] [um $::ringplan::pad2_h]
    layout::paint_at metal3 [um $x] [um $y] [um $::ringplan::pad3] [um $::ringplan::pad3]
    layout::paint_at via2   [um $x] [um $y] [um $::ringplan::pad2_w] [um $::ringplan::pad2_w]
}

proc climb {x y} {
    layout::paint_at metal3 [um $x] [um $y] [um $::ringplan::pad3] [um $::ringplan::pad3v_h]
    layout::paint_at metal4 [um $x] [um $y] [um $::ringplan::pad4] [um $::ringplan::pad4]
    layout::paint_at via3   [um $x] [um $y] [um $::ringplan::via3] [um $::ringplan::via3]
}

foreach wire [dict get $plan wires] {
    foreach segment [dict get $wire segments] {
        lassign $segment layer x1 y1 x2 y2
        set layer [dict get {met3 metal3 met4 metal4} $layer]
        if {$y1 == $y2} {
            layout::paint $layer [um [expr {min($x1, $x2)}]] [expr {[um $y1] - $half}] \
                                 [um [expr {max($x1, $x2)}]] [expr {[um $y1] + $half}]
        } else {
            # square ends fill the corners of a fold
            set cap [expr {$layer eq "metal4" ? $half : 0}]
            layout::paint $layer [expr {[um $x1] - $half}] [expr {[um [expr {min($y1, $y2)}]] - $cap}] \
                                 [expr {[um $x1] + $half}] [expr {[um [expr {max($y1, $y2)}]] + $cap}]
        }
    }
    set y [dict get $wire run]
    foreach end {from to} {
        lassign [dict get $wire $end] x yl
        landing $x $yl
        climb $x $y

        # a landing and a climb closer than the met3 space are joined pad-wide
        set gap [expr {abs($yl - $y) - ($ringplan::pad3 + $ringplan::pad3v_h) / 2}]
        if {$gap > 0 && $gap < $ringplan::space} {
            layout::paint metal3 [um [expr {$x - $ringplan::pad3 / 2}]] [um [expr {min($yl, $y)}]] \
                                 [um [expr {$x + $ringplan::pad3 / 2}]] [um [expr {max($yl, $y)}]]
        }
    }

    # phase pin on the driving stage's landing
    lassign [dict get $wire from] x yl
    set w2 [expr {[um $ringplan::pad2_w] / 2.0}]
    set h2 [expr {[um $ringplan::pad2_h] / 2.0}]
    layout::pin [dict get $wire net] metal2 [expr {[um $x] - $w2}] [expr {[um $yl] - $h2}] \
        [expr {[um $x] + $w2}] [expr {[um $yl] + $h2}] output signal
}

# ------------------------------------------------------------------------------
# VSS shields and their straps to the rail
# ------------------------------------------------------------------------------

foreach piece $pieces {
    lassign $piece y a b
    layout::paint metal4 [um $a] [expr {[um $y] - $half}] [um $b] [expr {[um $y] + $half}]
}

# Each strap: met1 rail, via1, met2, via2, a met3 column, via3 at each
# shield. The column reaches down to the rail's centre line, where a ring
# stacked mirrored about that line meets it with its own.
set rail_y [um $vss_y]
foreach x_nm $straps {
    set heights {}
    foreach piece $pieces {
        if {$x_nm in [lindex $piece 3]} {
            lappend heights [lindex $piece 0]
        }
    }
    if {![llength $heights]} {
        continue
    }
    set x [um $x_nm]
    set top [um [tcl::mathfunc::max {*}$heights]]
    set y2 [expr {$rail_y + 0.30}]
    layout::paint_at metal1 $x $rail_y [expr {[layout::r via1] + 2 * [layout::r via1_dir]}] [layout::r via1]
    layout::paint_at via1   $x $rail_y [layout::r via1] [layout::r via1]
    layout::paint metal2 [expr {$x - 0.14}] [expr {$rail_y - 0.16}] [expr {$x + 0.14}] [expr {$y2 + 0.185}]
    layout::paint_at via2   $x $y2 [um $ringplan::pad2_w] [um $ringplan::pad2_w]
    layout::paint_at metal3 $x $y2 [um $ringplan::pad3] [um $ringplan::pad3]
    layout::paint metal3 [expr {$x - $half}] [expr {$rail_y - $half}] [expr {$x + $half}] [expr {$top + 0.2}]

    # pad-wide below the via2, so that the mirrored copy leaves no notch
    set pad [expr {[um $ringplan::pad3] / 2.0}]
    layout::paint metal3 [expr {$x - $pad}] [expr {$rail_y - $pad}] [expr {$x + $pad}] $y2
    foreach y $heights {
        climb $x_nm $y
    }
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

# The bottom keep-out band holds nothing, so that a ring stacked mirrored
# below can share the p+ bar; a label on the comment layer marks the
# block's outline there.
layout::box_um 0 0 $ring_w $H
label outline c comment

layout::finish $cell $ring_w $H $root $generator $started \
    [format "%d stages, %.2f x %.2f um, area %.1f um2, a phase %.2f um met4 and %.2f um met3" \
         $stages $ring_w $H [expr {$ring_w * $H}] \
         [expr {[dict get $plan length] / 1000.0}] [expr {2 * [dict get $plan jog] / 1000.0}]]
