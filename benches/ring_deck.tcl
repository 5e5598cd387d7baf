# ==============================================================================
# ring_deck.tcl : N-stage ltg_dcell ring deck and its result reader
# ==============================================================================

namespace eval ring {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Every deck starts in power-down (EN low, ENB high) and releases it
    # here, so that each stage's power-down devices set OUTP high and OUTN
    # low first and the release leaves one wavefront at the crossed
    # wrap-around. The devices settle a 0 V node within a few ns.
    variable release 50e-9
    variable edge    1e-9
}
source [file join $ring::root lib schematic.tcl]

# ------------------------------------------------------------------------------
# Device sizes from the cell schematic
# ------------------------------------------------------------------------------

# Returns a dict NAME -> {w W l L m M} for every device of the cell's
# subckt: M fingers of W by L.
proc ring::sizes {path {name ltg_dcell}} {
    set result {}
    dict for {inst device} [schematic::devices $path $name] {
        dict set result [string toupper $inst] [list w [dict get $device w] \
            l [dict get $device l] m [dict get $device m]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Supplies, the enables, and the starving bias: an ideal current into a
# diode pair built from the stage's starving fingers, each diode as many
# fingers as the device it feeds, on a supply of its own so that
# the ring's VDDA current leaves it out. The enables hold power-down until
# release, then switch in one edge. With pd_from, the ring starts enabled,
# enters power-down at pd_from and leaves it at release. Lines of a deck.
proc ring::supplies {cell vdda current {release ""} {pd_from ""}} {
    variable edge
    if {$release eq ""} {
        set release $ring::release
    }
    if {![string is double -strict $release] || $release <= 0} {
        error "ring::supplies: release time '$release' must be a positive number"
    }
    set on [expr {$release + $edge}]
    if {$pd_from eq ""} {
        set title "* power-down until $release s, then enabled"
        set en  "pwl(0 0 $release 0 $on $vdda)"
        set enb "pwl(0 $vdda $release $vdda $on 0)"
    } else {
        if {![string is double -strict $pd_from] || $pd_from <= 0 || $pd_from + $edge >= $release} {
            error "ring::supplies: power-down start '$pd_from' must be positive and end before the release at $release s"
        }
        set off [expr {$pd_from + $edge}]
        set title "* enabled, power-down from $pd_from s to $release s, then enabled"
        set en  "pwl(0 $vdda $pd_from $vdda $off 0 $release 0 $on $vdda)"
        set enb "pwl(0 0 $pd_from 0 $off $vdda $release $vdda $on 0)"
    }
    set sizes [ring::sizes $cell]
    foreach name {XMNS XMPS} {
        if {![dict exists $sizes $name]} {
            error "ring::supplies: no $name in $cell"
        }
    }
    set wn [dict get $sizes XMNS w]
    set ln [dict get $sizes XMNS l]
    set mn [dict get $sizes XMNS m]
    set wp [dict get $sizes XMPS w]
    set lp [dict get $sizes XMPS l]
    set mp [dict get $sizes XMPS m]
    return [list \
        "* supplies, bias on its own source" \
        "vdda vdda 0 $vdda" \
        "vddb vddb 0 $vdda" \
        "" \
        $title \
        "ven  en   0 $en" \
        "venb enb  0 $enb" \
        "" \
        "* starving bias, diodes of the stage's starving fingers" \
        "ibias vddb vbn dc $current" \
        "XMB1 vbn vbn 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=$wn l=$ln m=$mn" \
        "XMB2 vbp vbn 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=$wn l=$ln m=$mn" \
        "XMB3 vbp vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=$wp l=$lp m=$mp" \
        ""]
}

# Options:
#   -stages N        ring length, odd or even, at least 3
#   -currents LIST   ideal starving currents in A
#   -temps LIST      temperatures in C, outer loop
#   -points LIST     explicit {temp current} pairs, instead of the two lists
#   -header TEXT     model header (spice::corner_header)
#   -cell PATH       ltg_dcell schematic
#   -vdda V          supply
#   -tstep S -tmax S transient print step and largest step
#   -options TEXT    .option line with the integration tolerances
#   -skip K -count M frequency from rise K to rise K+M of stage 1
#   -fguess HZ_PER_A expected frequency per starving current, sets each stop time
#   -wrap crossed    crossed (ring) or straight (latches, for tests)
# Each point starts from the power-down state, found by the operating point
# with EN low, and is released at ring::release; its rises are counted from
# there. Prints one line "point TEMP CURRENT F_MHZ IRING_UA" per point. A ring that
# does not reach rise K+M prints F_MHZ 0.
proc ring::deck {args} {
    variable root
    set opts [dict create -stages 15 -currents {2e-6} -temps {27} -points {} \
        -header "" -cell [file join $root cells ltg_dcell ltg_dcell.spice] \
        -vdda 3.3 -tstep 1e-9 -tmax 4e-9 -skip 3 -count 5 -fguess 2e12 \
        -options ".option reltol=1e-4 trtol=1" -wrap crossed]
    foreach {key value} $args {
        if {![dict exists $opts $key]} {
            error "ring::deck: unknown option '$key'"
        }
        dict set opts $key $value
    }
    dict with opts {}
    if {![string is integer -strict ${-stages}] || ${-stages} < 3} {
        error "ring::deck: stage count '${-stages}' must be an integer of at least 3"
    }
    if {${-header} eq ""} {
        error "ring::deck: no model header"
    }
    if {${-wrap} ni {crossed straight}} {
        error "ring::deck: wrap must be crossed or straight, not '${-wrap}'"
    }
    foreach key {-vdda -tstep -tmax -fguess} {
        set value [dict get $opts $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "ring::deck: $key '$value' must be a positive number"
        }
    }
    foreach key {-skip -count} {
        set value [dict get $opts $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "ring::deck: $key '$value' must be a positive integer"
        }
    }

    # points
    set points ${-points}
    if {![llength $points]} {
        foreach t ${-temps} {
            foreach i ${-currents} {
                lappend points [list $t $i]
            }
        }
    }
    if {![llength $points]} {
        error "ring::deck: no points"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "ring::deck: point '$point' is not {temp current}"
        }
        lassign $point t i
        if {![string is double -strict $t] || $t < -273.15} {
            error "ring::deck: temperature '$t' is not a temperature in C"
        }
        if {![string is double -strict $i] || $i <= 0} {
            error "ring::deck: current '$i' must be a positive number"
        }
    }

    set n ${-stages}
    set release $ring::release
    set lines {}
    lappend lines "* ring deck : $n-stage ltg_dcell ring, frequency and VDDA current"
    lappend lines ${-header}
    lappend lines ".include [file normalize ${-cell}]"
    lappend lines ""
    lappend lines {*}[ring::supplies ${-cell} ${-vdda} [lindex $points 0 1]]
    # Each stage is non-inverting between (INP, INN) and (OUTP, OUTN), so the
    # crossed wrap-around is the one inversion that makes the ring oscillate.
    lappend lines "* ring, wrap-around ${-wrap}"
    for {set k 1} {$k <= $n} {incr k} {
        if {$k == 1 && ${-wrap} eq "straight"} {
            set inp p$n
            set inn n$n
        } elseif {$k == 1} {
            set inp n$n
            set inn p$n
        } else {
            set inp p[expr {$k - 1}]
            set inn n[expr {$k - 1}]
        }
        lappend lines [format "X%-3d %-4s %-4s %-4s %-4s vbn vbp en enb vdda 0 ltg_dcell" \
            $k $inp $inn p$k n$k]
    }
    lappend lines ""

    # one transient per point
    set rise2 [expr {${-skip} + ${-count}}]
    lappend lines "* integration tolerances"
    lappend lines ${-options}
    lappend lines ""
    lappend lines ".control"
    lappend lines "  set noaskquit"
    set lastt ""
    foreach point $points {
        lassign $point t i
        if {$t ne $lastt} {
            lappend lines "  option temp=$t"
            set lastt $t
        }
        lappend lines "  alter ibias dc=$i"
        # Each run is long enough for rise skip+count at the guessed
        # frequency. A ring slower than the guess prints 0, and the caller
        # runs that point again with a smaller guess.
        set tstop [expr {$release + (${-skip} + ${-count} + 1.5) / (${-fguess} * $i)}]
        lappend lines "  tran ${-tstep} $tstop 0 ${-tmax}"
        lappend lines "  let vd = v(p1) - v(n1)"
        lappend lines "  let ta = -1"
        lappend lines "  let tb = -1"
        lappend lines "  let f_mhz = 0"
        lappend lines "  let iring = 0"
        lappend lines "  meas tran ta when vd=0 rise=${-skip} td=$release"
        lappend lines "  meas tran tb when vd=0 rise=$rise2 td=$release"
        lappend lines "  if tb > ta"
        lappend lines "    if ta > 0"
        lappend lines "      let f_mhz = ${-count} / (tb - ta) / 1e6"
        lappend lines "      meas tran iring avg i(vdda) from=\$&ta to=\$&tb"
        lappend lines "    end"
        lappend lines "  end"
        lappend lines "  let iring_ua = -iring * 1e6"
        lappend lines "  echo \"point $t $i \$&f_mhz \$&iring_ua\""
        lappend lines "  destroy all"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Reads the point lines of a log; returns a list of {temp current f_mhz
# iring_ua}. A log with fewer points than expected is an error.
proc ring::points {text {expected -1}} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*point\s} $line]} {
            continue
        }
        set fields [lrange [string trim $line] 1 end]
        if {[llength $fields] != 4} {
            error "ring::points: garbled line '$line'"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "ring::points: garbled line '$line'"
            }
        }
        lappend result $fields
    }
    if {$expected >= 0 && [llength $result] != $expected} {
        error "ring::points: [llength $result] points in the log, $expected expected"
    }
    return $result
}

package provide lovtherm::ring 1.0
