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

set landings [ringplan::landings $mag $tracks3]
set plan [ringplan::route $stages [expr {round($W * 1000)}] $landings $tracks3 [expr {round($pitch3 * 1000)}]]
set ring_w [expr {$stages * $W}]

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
# Feedback wiring on met3
# ------------------------------------------------------------------------------

set half3 [expr {$ringplan::wire / 2000.0}]
proc um {value} { return [expr {$value / 1000.0}] }

proc landing {x y} {
    set x [um $x]
    set y [um $y]
    layout::paint_at metal2 $x $y [um $::ringplan::pad2_w] [um $::ringplan::pad2_h]
    layout::paint_at metal3 $x $y [um $::ringplan::pad3] [um $::ringplan::pad3]
    layout::paint_at via2   $x $y [um $::ringplan::pad2_w] [um $::ringplan::pad2_w]
}

foreach wire [dict get $plan wires] {
    foreach segment [dict get $wire segments] {
        lassign $segment x1 y1 x2 y2
        if {$y1 == $y2} {
            layout::paint metal3 [um [expr {min($x1, $x2)}]] [expr {[um $y1] - $half3}] \
                                 [um [expr {max($x1, $x2)}]] [expr {[um $y1] + $half3}]
        } else {
            layout::paint metal3 [expr {[um $x1] - $half3}] [expr {[um [expr {min($y1, $y2)}]] - $half3}] \
                                 [expr {[um $x1] + $half3}] [expr {[um [expr {max($y1, $y2)}]] + $half3}]
        }
    }
    landing {*}[dict get $wire from]
    landing {*}[dict get $wire to]

    # phase pin on the driving stage's landing
    lassign [dict get $wire from] x y
    set px [um $x]
    set py [um $y]
    set w2 [expr {[um $ringplan::pad2_w] / 2.0}]
    set h2 [expr {[um $ringplan::pad2_h] / 2.0}]
    layout::pin [dict get $wire net] metal2 [expr {$px - $w2}] [expr {$py - $h2}] \
        [expr {$px + $w2}] [expr {$py + $h2}] output signal
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

set H_ring $H
box values 0 0 [layout::i $ring_w] [layout::i $H_ring]
property FIXED_BBOX "0 0 [layout::i $ring_w] [layout::i $H_ring]"
property LEFclass BLOCK

select top cell
drc style drc(full)
drc on
drc check
drc catchup
set why [drc listall why]
set errors 0
foreach {text boxes} $why {
    incr errors [llength $boxes]
}
puts [format "%s: %d stages, %.2f x %.2f um, area %.1f um2, wire %.2f um a phase" \
          $cell $stages $ring_w $H_ring [expr {$ring_w * $H_ring}] \
          [expr {[dict get $plan length] / 1000.0}]]
puts "$cell: DRC errors $errors"
if {$errors > 0} {
    foreach {text boxes} $why {
        puts "  $text : [llength $boxes] [lrange $boxes 0 2]"
    }
}

cd [file join $root build mag]
save $cell
gds write [file join $root build gds $cell.gds]
layout::write_lef [file join $root build lef $cell.lef] $ring_w $H_ring $generator
puts [format "%s: Magic time %.1f s" $cell [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
if {$errors > 0} {
    exit 1
}
quit -noprompt
