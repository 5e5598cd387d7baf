# ==============================================================================
# ring_floor.tcl : reference current for the reference ring's floor
# ==============================================================================

namespace eval ringfloor {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # point of the floor, the floor (MHz) and the allowed departure of the
    # simulated frequency from it
    variable corner    ss
    variable temp      -40
    variable target    1.5
    variable tolerance 0.03

    # ring bench rows and their starving currents (uA)
    variable currents {1 2 4}
    variable row      ring_oscillates_%sua

    # tilts of the reference current over temperature, per kelvin
    variable tilts {0 -5e-4 -6.5e-4}

    variable vdda 3.3
}
source [file join $ringfloor::root benches ring.tcl]

# ------------------------------------------------------------------------------
# Ring bench figures
# ------------------------------------------------------------------------------

# Bench points {current frequency} (uA, MHz) of the ring at "CORNER
# temp=TEMP" from a sign-off run's values.csv, in rising current. A missing,
# repeated or garbled row is an error.
proc ringfloor::points {path corner temp} {
    variable currents
    variable row
    set result {}
    foreach ua $currents {
        if {[catch {ringbench::signoff_value $path [format $row $ua] "$corner temp=$temp" MHz} value]} {
            error "ring floor: $value"
        }
        lappend result [list $ua $value]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The extracted ring at one starving current (uA) with the ring bench's
# bias, start from power-down and tolerance, measured over the same rises
# of stage 1 as the bench. The run lasts one spare period at the floor.
proc ringfloor::deck {header netlist ports ua} {
    variable root
    variable temp
    variable target
    variable vdda
    set skip $ringbench::skip
    set count $ringbench::count
    set release $ring::release
    set tstop [expr {$release + ($skip + $count + 1) / ($target * 1e6)}]

    set lines {}
    lappend lines "* ring floor bench : ltg_ring at the starving current of the floor"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines {*}[ring::supplies [file join $root cells ltg_dcell ltg_dcell.spice] $vdda ${ua}u]
    lappend lines "xdut [join [ringbench::nodes $ports]] ltg_ring"
    lappend lines ""
    lappend lines $ringbench::options
    lappend lines ""
    lappend lines ".control"
    lappend lines "  set noaskquit"
    lappend lines "  tran 1n $tstop 0 4n uic"
    lappend lines "  let vd1 = v(p1) - v(n1)"
    lappend lines "  let ta = -1"
    lappend lines "  let tb = -1"
    lappend lines "  meas tran ta when vd1=0 rise=$skip td=$release"
    lappend lines "  meas tran tb when vd1=0 rise=[expr {$skip + $count}] td=$release"
    lappend lines "  echo \"raw floor ta \$&ta\""
    lappend lines "  echo \"raw floor tb \$&tb\""
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Frequency (MHz) of the log's measured rises, 0 for a ring that made none.
# A missing or garbled value is an error.
proc ringfloor::frequency {text} {
    set raw [ringbench::raw_lines $text]
    foreach key {ta tb} {
        if {![dict exists $raw floor $key]} {
            error "ring floor: no $key in the log"
        }
    }
    set ta [dict get $raw floor ta]
    set tb [dict get $raw floor tb]
    if {$ta <= 0 || $tb <= $ta} {
        return 0.0
    }
    return [expr {$ringbench::count / ($tb - $ta) / 1e6}]
}

# Pass when the simulated frequency lies within tolerance of the floor.
proc ringfloor::agrees {simulated target {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $ringfloor::tolerance
    }
    foreach {what value} [list "simulated frequency" $simulated floor $target tolerance $tolerance] {
        if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
            error "ring floor: $what '$value' must be a positive finite number"
        }
    }
    return [expr {abs($simulated / $target - 1.0) <= $tolerance}]
}

# Resistor current factor of a model header: nominal over the header's own
# sheet resistance of res_xhigh_po, from the parameter files it includes.
proc ringfloor::resistor_factor {header} {
    set files [regexp -all -inline {\S+/parameters_res_\w+\.spice} $header]
    if {[llength $files] != 1} {
        error "ring floor: [llength $files] resistor parameter files in the model header"
    }
    set path [lindex $files 0]
    regexp {parameters_res_(\w+)\.spice$} $path -> corner
    return [hand::resistor_factor [file dirname $path] $corner]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# Options -values PATH, -netlist PATH, -corner NAME and -temp C; the
# defaults are the last sign-off run and the floor's worst point.
proc ringfloor::options {argv} {
    variable root
    variable corner
    variable temp
    set run [file join $root build signoff lovtherm]
    set paths [dict create \
        values  [file join $run spec values.csv] \
        netlist [file join $run netlists ltg_ring.spice]]
    if {[llength $argv] % 2} {
        error "ring floor: options come in pairs, got '$argv'"
    }
    foreach {key value} $argv {
        switch -- $key {
            -values  { dict set paths values $value }
            -netlist { dict set paths netlist $value }
            -corner  {
                if {$value ni $spice::processes} {
                    error "ring floor: unknown corner '$value'"
                }
                set corner $value
            }
            -temp {
                if {![string is double -strict $value] || $value < -273.15} {
                    error "ring floor: temperature '$value' is not a temperature in C"
                }
                set temp $value
            }
            default { error "ring floor: unknown option '$key'" }
        }
    }
    return $paths
}

proc ringfloor::main {argv} {
    variable root
    variable corner
    variable temp
    variable target
    variable tilts
    variable tolerance
    set started [clock milliseconds]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set paths [options $argv]
    set netlist [file normalize [dict get $paths netlist]]
    if {![file readable $netlist]} {
        error "ring floor: cannot read $netlist (run signoff first)"
    }

    # starving current of the floor and reference current at 27 C
    set points [points [dict get $paths values] $corner $temp]
    set floor [hand::starving_current $points $target]
    set ua [dict get $floor current]
    set text [spice::corner_header $corner]
    set factor [resistor_factor $text]
    set references {}
    foreach tilt $tilts {
        lappend references $tilt [hand::reference_current $ua $temp $factor $tilt]
    }

    # extracted ring at that current
    set dir [file join $root build ring_floor $corner$temp]
    file mkdir $dir
    set header [file join $dir header.spice]
    set fd [open $header w]
    puts $fd $text
    close $fd
    set fd [open $netlist]
    set ports [ringbench::ports [read $fd] ltg_ring]
    close $fd
    set log [spice::run [deck $header $netlist $ports [format %.4f $ua]] [file join $dir ngspice]]
    set simulated [frequency $log]

    puts "$corner, $temp C, [file normalize [dict get $paths values]], $netlist"
    foreach point $points {
        puts [format "bench %g uA: %.5f MHz" {*}$point]
    }
    puts [format "starving current for %.3f MHz: %.4f uA (exponent %.4f%s)" $target $ua \
              [dict get $floor exponent] [expr {[dict get $floor extrapolated] ? ", extrapolated" : ""}]]
    puts [format "simulated at %.4f uA: %.5f MHz (%+.2f%%)" $ua $simulated \
              [expr {100.0 * ($simulated / $target - 1.0)}]]
    puts [format "resistor current factor of res_xhigh_po: %.4f" $factor]
    foreach {tilt reference} $references {
        puts [format "reference current at 27 C, tilt %g /K: %.4f uA" $tilt $reference]
    }
    puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$simulated <= 0} {
        puts "ring floor: the ring did not oscillate"
        return 1
    }
    if {![agrees $simulated $target]} {
        puts "ring floor: simulated and floor frequency differ by more than [expr {100 * $tolerance}]%"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringfloor::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
