# ==============================================================================
# ring.tcl : ltg_ring frequency, supply current and start-up bench
# ==============================================================================
#
# Run by signoff as a command bench, once a corner and temperature:
#   tclsh benches/ring.tcl
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and
# SIGNOFF_VDD set. Prints "name = value" figures for each starving current.

namespace eval ringbench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # starving currents (uA) and the frequency per uA that sets each run's
    # length; a ring slower than that is run again for three times as long
    variable currents {1 2 4}
    variable fguess   0.8e6

    # rises of stage 1 skipped, then measured
    variable skip  2
    variable count 1

    variable options ".option reltol=1e-4 klu"
}
source [file join $ringbench::root lib spice.tcl]
source [file join $ringbench::root benches ring_deck.tcl]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Ports of a subckt in a netlist text, in order.
proc ringbench::ports {text cell} {
    set lines [split [string map {"\n+" " "} $text] \n]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "ringbench::ports: no subckt $cell in the netlist"
}

# Stage count from the phase ports P1..PN and N1..NN.
proc ringbench::stages {ports} {
    set n 0
    while {"P[expr {$n + 1}]" in $ports && "N[expr {$n + 1}]" in $ports} {
        incr n
    }
    if {$n < 3 || $n % 2 == 0} {
        error "ringbench::stages: phase ports give $n stages, an odd count of at least 3 is needed"
    }
    foreach port $ports {
        if {[regexp {^[PN](\d+)$} $port -> k] && $k > $n} {
            error "ringbench::stages: port $port beyond stage $n"
        }
    }
    foreach port {VBN VBP EN ENB VDDA VSS} {
        if {$port ni $ports} {
            error "ringbench::stages: no port $port"
        }
    }
    return $n
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Every node starts at 0 V with the supplies on (uic), so each point is also
# a start-up from that state.
proc ringbench::deck {header netlist cell ports vdd temp} {
    variable currents
    variable fguess
    variable skip
    variable count
    variable options
    variable root
    set n [stages $ports]

    set map {}
    foreach port $ports {
        if {[regexp {^[PN]\d+$} $port]} {
            lappend map [string tolower $port]
        } else {
            lappend map [dict get {VBN vbn VBP vbp EN en ENB enb VDDA vdda VSS 0} $port]
        }
    }

    set lines {}
    lappend lines "* ring bench : $cell frequency, supply current and start-up"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines {*}[ring::supplies [file join $root cells ltg_dcell ltg_dcell.spice] \
                          $vdd [lindex $currents 0]u]
    lappend lines "xdut [join $map] $cell"
    lappend lines ""
    lappend lines $options
    lappend lines ""
    lappend lines ".control"
    lappend lines "  set noaskquit"
    foreach ua $currents {
        set tstop [expr {($skip + $count) / ($fguess * $ua)}]
        set tag "${ua}ua"
        lappend lines "  alter ibias dc=${ua}u"
        foreach attempt {1 2} {
            if {$attempt == 2} {
                set tstop [expr {3 * $tstop}]
                lappend lines "  if tb <= ta"
            }
            lappend lines "  tran 1n $tstop 0 4n uic"
            lappend lines "  let vd1 = v(p1) - v(n1)"
            lappend lines "  let ta = -1"
            lappend lines "  let tb = -1"
            lappend lines "  meas tran ta when vd1=0 rise=$skip"
            lappend lines "  meas tran tb when vd1=0 rise=[expr {$skip + $count}]"
            if {$attempt == 2} {
                lappend lines "  end"
            }
        }
        lappend lines "  let iavg = 0"
        lappend lines "  if tb > ta"
        lappend lines "    if ta > 0"
        lappend lines "      meas tran iavg avg i(vdda) from=\$&ta to=\$&tb"
        lappend lines "    end"
        lappend lines "  end"
        lappend lines "  if tb <= ta"
        lappend lines "    meas tran iavg avg i(vdda) from=[expr {$tstop / 2}] to=$tstop"
        lappend lines "  end"
        lappend lines "  echo \"raw $tag ta \$&ta\""
        lappend lines "  echo \"raw $tag tb \$&tb\""
        lappend lines "  echo \"raw $tag iavg \$&iavg\""
        # first rise of every stage after stage 1's measured rise
        for {set k 1} {$k <= $n} {incr k} {
            lappend lines "  let t$k = -1"
            lappend lines "  let vd$k = v(p$k) - v(n$k)"
            lappend lines "  if ta > 0"
            lappend lines "    meas tran t$k when vd$k=0 rise=1 td=\$&ta"
            lappend lines "  end"
            lappend lines "  echo \"raw $tag s$k \$&t$k\""
        }
        lappend lines "  destroy all"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Reads the raw lines of a log into a dict TAG -> KEY -> value. A raw line
# that does not parse, or a current with a missing key, is an error.
proc ringbench::raw {text stages} {
    variable currents
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*raw\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "ringbench::raw: garbled line '$line'"
        }
        lassign $words - tag key value
        dict set result $tag $key $value
    }
    foreach ua $currents {
        set keys {ta tb iavg}
        for {set k 1} {$k <= $stages} {incr k} {
            lappend keys s$k
        }
        foreach key $keys {
            if {![dict exists $result ${ua}ua $key]} {
                error "ringbench::raw: no $key for ${ua} uA in the log"
            }
        }
    }
    return $result
}

# Figures of one current from its raw values:
#   f_mhz     frequency of stage 1 over the measured rises, 0 when stalled
#   i_ua      mean VDDA current over those periods
#   modes     wavefronts running round the ring, 2 N t_d f rounded, 0 when stalled
#   phase     largest departure of a stage's rise from its place among the
#             2N even phases, in phase steps
proc ringbench::figures {values stages} {
    variable count
    set ta [dict get $values ta]
    set tb [dict get $values tb]
    set i_ua [expr {-[dict get $values iavg] * 1e6}]
    if {$ta <= 0 || $tb <= $ta} {
        return [dict create f_mhz 0 i_ua $i_ua modes 0 phase 0]
    }
    set period [expr {($tb - $ta) / $count}]
    set offsets {}
    for {set k 1} {$k <= $stages} {incr k} {
        set t [dict get $values s$k]
        if {$t <= 0} {
            return [dict create f_mhz 0 i_ua $i_ua modes 0 phase 0]
        }
        lappend offsets [expr {fmod($t - $ta, $period)}]
    }
    set sum 0.0
    for {set k 1} {$k < $stages} {incr k} {
        set step [expr {[lindex $offsets $k] - [lindex $offsets [expr {$k - 1}]]}]
        if {$step < 0} {
            set step [expr {$step + $period}]
        }
        set sum [expr {$sum + $step}]
    }
    set delay [expr {$sum / ($stages - 1)}]
    set modes [expr {int(round(2.0 * $stages * $delay / $period))}]
    set slot [expr {$period / (2.0 * $stages)}]
    set phase 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set error [expr {[lindex $offsets $k] - $k * $slot}]
        set error [expr {$error - $period * round($error / $period)}]
        set phase [expr {max($phase, abs($error) / $slot)}]
    }
    return [dict create f_mhz [expr {1e-6 / $period}] i_ua $i_ua modes $modes phase $phase]
}

# Lines "name = value" for every current.
proc ringbench::report {raw stages} {
    variable currents
    set lines {}
    foreach ua $currents {
        set fig [figures [dict get $raw ${ua}ua] $stages]
        lappend lines [format "f_%sua_mhz = %.5f" $ua [dict get $fig f_mhz]]
        lappend lines [format "i_%sua_ua = %.4f" $ua [dict get $fig i_ua]]
        lappend lines [format "modes_%sua = %d" $ua [dict get $fig modes]]
        lappend lines [format "phase_%sua = %.4f" $ua [dict get $fig phase]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc ringbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ring bench: $name is not set"
    }
    return $::env($name)
}

proc ringbench::main {} {
    set header  [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir     [env SIGNOFF_DIR]
    set temp    [env SIGNOFF_TEMP]
    set vdd     [env SIGNOFF_VDD]
    set cell    [expr {[info exists ::env(RING_CELL)] ? $::env(RING_CELL) : "ltg_ring"}]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "ring bench: cannot read $path"
        }
    }
    set fd [open $netlist]
    set text [read $fd]
    close $fd
    set ports [ports $text $cell]
    set stages [stages $ports]
    set started [clock milliseconds]
    set log [spice::run [deck $header $netlist $cell $ports $vdd $temp] [file join $dir ngspice]]
    puts [report [raw $log $stages] $stages]
    puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringbench::main} message]} {
        puts stderr $message
        exit 1
    }
}
