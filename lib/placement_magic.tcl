# ==============================================================================
# placement_magic.tcl : library cell beside kit cells, DRC and extraction
# ==============================================================================
#
# Sourced by Magic after the driver has set the array param: cell, gds,
# width, height, side, gap, kitdir, tap, inv and out. Each phase of the side
# is built as its own top cell. Results go to $param(out)/result.txt as lines
# "placement: ...", ended by "placement: done".

namespace eval placement {
    variable fd   {}
    variable area {}
}

proc placement::say {line} {
    variable fd
    puts $fd "placement: $line"
    flush $fd
}

proc placement::um {value} {
    return [format %.4fum $value]
}

# width and height of a kit cell from its FIXED_BBOX, in um
proc placement::kit_size {name} {
    load $name -silent
    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} {
        error "kit cell $name has no FIXED_BBOX"
    }
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    lassign $bbox x1 y1 x2 y2
    return [list [expr {double($x2 - $x1) / $scale}] [expr {double($y2 - $y1) / $scale}]]
}

# one kit instance with its abutment box's lower left at x, y; orientation N
# or FS (flipped about the row's axis)
proc placement::kit {name x y orient id} {
    variable sizes
    variable area

    # area that the kit cells cover, for the distance of DRC errors
    lassign [dict get $sizes [expr {$name eq $::param(tap) ? "tap" : "inv"}]] w h
    set edges [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
    if {[llength $area]} {
        lassign $area x1 y1 x2 y2
        lassign $edges u1 v1 u2 v2
        set edges [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                        [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    set area $edges

    box position [um $x] [um $y]
    if {$orient eq "FS"} {
        getcell $name v
    } else {
        getcell $name
    }
    identify $id
}

# a horizontal row of tap and inverter pairs from x_from to past x_to
proc placement::row {x_from x_to y orient} {
    variable sizes
    variable count
    lassign [dict get $sizes tap] tw
    lassign [dict get $sizes inv] iw
    set x $x_from
    while {$x < $x_to} {
        kit $::param(tap) $x $y $orient kit_[incr count]
        kit $::param(inv) [expr {$x + $tw}] $y $orient kit_[incr count]
        set x [expr {$x + $tw + $iw}]
    }
}

# Builds one phase of one side. Phase a starts its rows in orientation N,
# phase b in FS. At a side, the cell nearest the library cell alternates
# between tap and inverter from row to row, so that both kit cells face the
# library cell in both orientations over the two phases.
proc placement::arrange {phase} {
    variable sizes
    variable count 0
    variable area {}
    set W $::param(width)
    set H $::param(height)
    set g $::param(gap)
    set side $::param(side)
    lassign [dict get $sizes tap] tw h
    lassign [dict get $sizes inv] iw
    set pair [expr {$tw + $iw}]
    set first [expr {$phase eq "a" ? "N" : "FS"}]
    set other [expr {$phase eq "a" ? "FS" : "N"}]

    box values 0 0 0 0
    getcell $::param(cell)
    identify lib

    switch -- $side {
        top {
            row [expr {-2 * $pair}] [expr {$W + 2 * $pair}] [expr {$H + $g}] $first
        }
        bottom {
            row [expr {-2 * $pair}] [expr {$W + 2 * $pair}] [expr {-$g - $h}] $first
        }
        left - right {
            set rows [expr {int(ceil($H / $h - 1e-6))}]
            for {set k 0} {$k < $rows} {incr k} {
                set orient [expr {$k % 2 ? $other : $first}]
                set y [expr {$k * $h}]
                if {$k % 2} {
                    set near $::param(inv); set nw $iw
                    set far  $::param(tap); set fw $tw
                } else {
                    set near $::param(tap); set nw $tw
                    set far  $::param(inv); set fw $iw
                }
                if {$side eq "left"} {
                    kit $near [expr {-$g - $nw}] $y $orient kit_[incr count]
                    kit $far [expr {-$g - $nw - $fw}] $y $orient kit_[incr count]
                } else {
                    kit $near [expr {$W + $g}] $y $orient kit_[incr count]
                    kit $far [expr {$W + $g + $nw}] $y $orient kit_[incr count]
                }
            }
        }
        default {
            error "side '$side' is not top, bottom, left or right"
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc placement::main {} {
    variable fd
    variable sizes
    set out $::param(out)
    set fd [open [file join $out result.txt] w]
    say "cell $::param(cell) side $::param(side) gap $::param(gap)"

    # inputs
    if {![file exists $::param(gds)]} {
        error "no layout $::param(gds)"
    }
    if {![file isdirectory $::param(kitdir)]} {
        error "no kit cell folder $::param(kitdir)"
    }
    foreach name [list $::param(tap) $::param(inv)] {
        if {![file exists [file join $::param(kitdir) $name.mag]]} {
            error "no kit cell $name in $::param(kitdir)"
        }
    }

    units microns
    snap internal
    drc off
    extract path $out

    # Only connectivity is read back. Coupling capacitance took about 6 s of
    # the 7 s extraction of each phase beside ltg_ring.
    extract no capacitance
    extract no coupling
    gds readonly true
    gds read $::param(gds)
    if {$::param(cell) ni [cellname list allcells]} {
        error "$::param(gds) holds no cell $::param(cell)"
    }
    load $::param(cell) -silent
    select top cell
    say "bbox [box values]"
    addpath $::param(kitdir)
    set sizes [dict create tap [kit_size $::param(tap)] inv [kit_size $::param(inv)]]
    say "kit tap [dict get $sizes tap] inv [dict get $sizes inv]"

    drc style drc(full)
    foreach phase {a b} {
        set top place_$::param(side)_$phase
        load $top -silent
        set count [arrange $phase]
        say "phase $phase kit $count"
        say "kit_area $phase $placement::area"

        # full DRC of the whole arrangement
        select top cell
        drc on
        drc check
        drc catchup
        set total 0
        foreach {text boxes} [drc listall why] {
            set n [llength $boxes]
            incr total $n
            lassign [lindex $boxes 0] x1 y1 x2 y2
            foreach b $boxes {
                set x1 [expr {min($x1, [lindex $b 0])}]
                set y1 [expr {min($y1, [lindex $b 1])}]
                set x2 [expr {max($x2, [lindex $b 2])}]
                set y2 [expr {max($y2, [lindex $b 3])}]
            }
            say "drc $phase $n $x1 $y1 $x2 $y2 $text"
            foreach b $boxes {
                say "box $phase $b $text"
            }
        }
        drc off
        say "drc_total $phase $total"

        # Substrate isolation under the library cell keeps its VSS off the
        # kit's substrate nodes, so that only a wired join merges two nets.
        box values 0 0 [um $::param(width)] [um $::param(height)]
        paint isosub
        extract all
        set ext [file join $out $top.ext]
        if {![file exists $ext]} {
            error "extraction wrote no $ext"
        }
        say "ext $phase $top.ext"
    }
    say done
    close $fd
}

if {[catch {placement::main} message]} {
    if {$placement::fd ne ""} {
        placement::say "error $message"
        close $placement::fd
    }
    puts stderr "placement_magic: $message"
    exit 1
}
quit -noprompt
