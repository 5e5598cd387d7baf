# ==============================================================================
# diode_finger.tcl : extracted ring fed by two PMOS bias diode forms
# ==============================================================================

namespace eval diodefinger {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # operating point of the comparison
    variable corner  tt
    variable temp    27
    variable ua      2
    variable vdda    3.3
    variable options ".option reltol=1e-5 klu"

    # rises of stage 1 after the release, skipped then measured
    variable skip  2
    variable count 2
    variable fguess 0.6e6

    # The excess frequency of the one-finger diode over the hand figure must
    # lie within this factor, with the same sign.
    variable factor 1.5
}
source [file join $diodefinger::root benches ring.tcl]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Bias lines of ring::supplies with the PMOS diode XMB3 drawn either as the
# stage's own fingers (drawn) or as one finger of their whole width (merged).
proc diodefinger::supplies {form} {
    variable root
    variable vdda
    variable ua
    set cell [file join $root cells ltg_dcell ltg_dcell.spice]
    set sizes [ring::sizes $cell]
    set w [dict get $sizes XMPS w]
    set l [dict get $sizes XMPS l]
    set m [dict get $sizes XMPS m]
    switch -- $form {
        drawn   { set diode "w=$w l=$l m=$m" }
        merged  { set diode "w=[expr {$w * $m}] l=$l m=1" }
        default { error "diodefinger::supplies: form '$form' is neither drawn nor merged" }
    }
    set lines {}
    set found 0
    foreach line [ring::supplies $cell $vdda ${ua}u] {
        if {[string match "XMB3 *" $line]} {
            set line "XMB3 vbp vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 $diode"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "diodefinger::supplies: no PMOS diode XMB3 in the ring bias"
    }
    return $lines
}

# One deck: the operating point in power-down gives the current of a copy
# of the stage's starving fingers held at the diode's own voltage, then the
# ring runs from the release of power-down.
proc diodefinger::deck {header netlist form} {
    variable root
    variable temp
    variable options
    variable skip
    variable count
    variable fguess
    variable ua
    set fd [open $netlist]
    set ports [ringbench::ports [read $fd] ltg_ring]
    close $fd
    set sizes [ring::sizes [file join $root cells ltg_dcell ltg_dcell.spice]]
    set release $ring::release
    set tstop [expr {$release + ($skip + $count + 1) / ($fguess * $ua)}]

    set lines {}
    lappend lines "* diode finger bench : ltg_ring with a $form PMOS bias diode"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines {*}[supplies $form]
    lappend lines "* copy of the stage's starving fingers at the diode's own drain voltage"
    lappend lines "ecopy vcopy 0 vbp 0 1"
    lappend lines "vsense vcopy dcopy 0"
    lappend lines [format "XMC dcopy vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=%s l=%s m=%s" \
                       [dict get $sizes XMPS w] [dict get $sizes XMPS l] [dict get $sizes XMPS m]]
    lappend lines ""
    lappend lines "xdut [join [ringbench::nodes $ports]] ltg_ring"
    lappend lines ""
    lappend lines $options
    lappend lines ""
    lappend lines ".control"
    lappend lines "  set noaskquit"
    lappend lines "  op"
    lappend lines "  let icopy = i(vsense)"
    lappend lines "  echo \"raw $form icopy \$&icopy\""
    lappend lines "  echo \"raw $form vbp \$&v(vbp)\""
    lappend lines "  destroy all"
    lappend lines "  tran 1n $tstop 0 4n uic"
    lappend lines "  let vd1 = v(p1) - v(n1)"
    lappend lines "  let ta = -1"
    lappend lines "  let tb = -1"
    lappend lines "  meas tran ta when vd1=0 rise=$skip td=$release"
    lappend lines "  meas tran tb when vd1=0 rise=[expr {$skip + $count}] td=$release"
    lappend lines "  echo \"raw $form ta \$&ta\""
    lappend lines "  echo \"raw $form tb \$&tb\""
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Figures of one form's log: {f_mhz ratio vbp}, the ring frequency, the
# copy's current over the bias current, and the diode voltage. A missing or
# garbled value is an error; a ring that made no measured rises reads 0.
proc diodefinger::figures {text form} {
    variable count
    variable ua
    set raw [ringbench::raw_lines $text]
    set values [expr {[dict exists $raw $form] ? [dict get $raw $form] : {}}]
    foreach key {icopy vbp ta tb} {
        if {![dict exists $values $key]} {
            error "diodefinger::figures: no $key for the $form diode in the log"
        }
    }
    dict with values {}
    set f [expr {$ta > 0 && $tb > $ta ? $count / ($tb - $ta) / 1e6 : 0.0}]
    return [list $f [expr {abs($icopy) / ($ua * 1e-6)}] $vbp]
}

# Hand frequency ratio of the merged-diode ring over the drawn one. Each
# half period charges the same node through the starving PMOS (ratio r of
# the bias current) or discharges it through the starving NMOS (the bias
# current itself), so T goes as 1/r + 1.
proc diodefinger::hand_ratio {r_merged r_drawn} {
    foreach r [list $r_merged $r_drawn] {
        if {![string is double -strict $r] || $r <= 0} {
            error "diodefinger::hand_ratio: current ratio '$r' must be positive"
        }
    }
    return [expr {(1.0 + 1.0 / $r_drawn) / (1.0 + 1.0 / $r_merged)}]
}

# The simulated excess (ratio - 1) against the hand excess: pass when both
# have the same sign and lie within factor of each other.
proc diodefinger::agrees {simulated hand {factor ""}} {
    if {$factor eq ""} {
        set factor $diodefinger::factor
    }
    foreach value [list $simulated $hand] {
        if {![string is double -strict $value] || $value <= 0} {
            error "diodefinger::agrees: frequency ratio '$value' must be positive"
        }
    }
    set a [expr {$simulated - 1.0}]
    set b [expr {$hand - 1.0}]
    if {$a * $b <= 0} {
        return 0
    }
    set q [expr {$a / $b}]
    return [expr {$q <= $factor && $q >= 1.0 / $factor}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# Options -netlist PATH, -corner NAME, -temp C and -ua UA set the netlist
# and the operating point; the defaults are the recorded point.
proc diodefinger::options {argv} {
    variable root
    variable corner
    variable temp
    variable ua
    set netlist [file join $root build signoff lovtherm netlists ltg_ring.spice]
    if {[llength $argv] % 2} {
        error "diode finger bench: options come in pairs, got '$argv'"
    }
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -corner  {
                if {$value ni $spice::processes} {
                    error "diode finger bench: unknown corner '$value'"
                }
                set corner $value
            }
            -temp {
                if {![string is double -strict $value] || $value < -273.15} {
                    error "diode finger bench: temperature '$value' is not a temperature in C"
                }
                set temp $value
            }
            -ua {
                if {![string is double -strict $value] || $value <= 0} {
                    error "diode finger bench: current '$value' must be a positive number of uA"
                }
                set ua $value
            }
            default { error "diode finger bench: unknown option '$key'" }
        }
    }
    return $netlist
}

proc diodefinger::main {argv} {
    variable root
    variable corner
    variable temp
    variable ua
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set netlist [options $argv]
    if {![file readable $netlist]} {
        error "diode finger bench: cannot read $netlist (run signoff first)"
    }
    set dir [file join $root build diode_finger $corner$temp$ua]
    file mkdir $dir
    set header [file join $dir header.spice]
    set fd [open $header w]
    puts $fd [spice::corner_header $corner]
    close $fd

    set result {}
    foreach form {drawn merged} {
        set started [clock milliseconds]
        set log [spice::run [deck $header [file normalize $netlist] $form] [file join $dir $form]]
        dict set result $form [figures $log $form]
        dict set result $form.s [expr {([clock milliseconds] - $started) / 1000.0}]
    }
    lassign [dict get $result drawn] f_drawn r_drawn v_drawn
    lassign [dict get $result merged] f_merged r_merged v_merged
    if {$f_drawn <= 0 || $f_merged <= 0} {
        error "diode finger bench: a ring did not oscillate ($f_drawn and $f_merged MHz)"
    }
    set simulated [expr {$f_merged / $f_drawn}]
    set hand [hand_ratio $r_merged $r_drawn]
    puts "$corner, $temp C, $ua uA, [file normalize $netlist]"
    puts [format "%-7s %10s %10s %10s %8s" diode f_mhz i_copy_ratio vbp_v run_s]
    foreach form {drawn merged} {
        lassign [dict get $result $form] f r v
        puts [format "%-7s %10.5f %10.4f %10.4f %8.1f" $form $f $r $v [dict get $result $form.s]]
    }
    puts [format "frequency ratio merged / drawn: simulated %.4f, hand %.4f" $simulated $hand]
    if {![agrees $simulated $hand]} {
        puts "diode finger bench: simulated and hand excess differ by more than\
            a factor of $diodefinger::factor or in sign"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {diodefinger::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
