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
set stage   ltg_dcell
set started [::tcl::clock::milliseconds]
ringplan::check_stages $stages

# ------------------------------------------------------------------------------
# Stage cell
# ------------------------------------------------------------------------------

set tech [layout::init $cell]

proc stage_size {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        error "ltg_ring: no SIZE in $path"
    }
    return [list $w $h]
}
lassign [stage_size [file join $root build lef $stage.lef]] W H

lassign [tech lambda] lnum lden
set lambda_nm [expr {1000.0 * [cif scale out] * $lden / $lnum}]
if {abs($lambda_nm - round($lambda_nm)) > 1e-6} {
    error "ltg_ring: lambda is not a whole number of nanometres ($lambda_nm)"
}
set mag [checklayout::mag_nm \
    [checklayout::read_mag [file join $root build mag $stage.mag]] [expr {int(round($lambda_nm))}]]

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

# met4 heights on eight equal steps of the band inside the keep-out: the
# runs of both chains on the odd steps with VSS shields between and outside
# them, and the pads of the fold and the wrap-around on the outer steps
set band_lo [expr {$ringplan::keepout + 360}]
set band_hi [expr {round($H * 1000) - $ringplan::keepout - 360}]
set step4   [expr {($band_hi - $band_lo) / 8}]
for {set j 0} {$j <= 8} {incr j} {
    set height($j) [expr {$band_lo + $j * $step4}]
}
set runs [dict create lower [dict create P $height(1) N $height(7)] \
                      upper [dict create P $height(3) N $height(5)]]
set spares  [list $height(0) $height(8)]
set shields [list $height(0) $height(2) $height(4) $height(6) $height(8)]
set strap_x 3000

set landings [ringplan::landings $mag $tracks3]
set plan [ringplan::route $stages [expr {round($W * 1000)}] $landings $runs $spares \
              $band_lo $band_hi]
set ring_w [expr {$stages * $W}]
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
    box values [layout::i [expr {$position * $W}]] 0 [layout::i [expr {$position * $W}]] 0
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
    layout::paint metal1 0 $y1 $ring_w $y2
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
# Feedback wiring: met3 jogs to met4 runs
# ------------------------------------------------------------------------------

proc um {value} { return [expr {$value / 1000.0}] }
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

# each strap: met1 rail, via1, met2, via2, a met3 column, via3 at each shield
set rail_y [dict get $tech layers met1 offset]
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
    layout::paint metal3 [expr {$x - $half}] [expr {$y2 - 0.17}] [expr {$x + $half}] [expr {$top + 0.2}]
    foreach y $heights {
        climb $x_nm $y
    }
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

layout::finish $cell $ring_w $H $root $generator $started \
    [format "%d stages, %.2f x %.2f um, area %.1f um2, a phase %.2f um met4 and %.2f um met3" \
         $stages $ring_w $H [expr {$ring_w * $H}] \
         [expr {[dict get $plan length] / 1000.0}] [expr {2 * [dict get $plan jog] / 1000.0}]]
