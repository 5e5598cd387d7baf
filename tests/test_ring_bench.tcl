# ==============================================================================
# test_ring_bench.tcl : ring bench deck, log reader and figures
# ==============================================================================

source [file join $root benches ring.tcl]

namespace eval ring_bench_test {}

# phase ports and rails of an N-stage ring
proc ring_bench_test::ports {stages} {
    set ports {}
    for {set k 1} {$k <= $stages} {incr k} { lappend ports P$k }
    for {set k 1} {$k <= $stages} {incr k} { lappend ports N$k }
    return [concat $ports {VBN VBP EN ENB VDDA VSS}]
}

# raw values of one current: stage rises spaced by delay, wrapped into a
# period of 2 N delay / modes, and ta, tb the bench's count of periods apart
proc ring_bench_test::values {stages delay modes {shifts {}}} {
    set period [expr {2.0 * $stages * $delay / $modes}]
    set ta 1e-6
    set values [dict create ta $ta tb [expr {$ta + $ringbench::count * $period}] iavg -5e-6]
    for {set k 1} {$k <= $stages} {incr k} {
        set t [expr {$ta + fmod(($k - 1) * $delay, $period)}]
        if {[dict exists $shifts $k]} {
            set t [expr {$t + [dict get $shifts $k] * $period / (2.0 * $stages)}]
        }
        if {$t <= $ta} {
            set t [expr {$t + $period}]
        }
        dict set values s$k $t
    }
    return $values
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

testlib::test "ring bench reads the ports of the ring subckt" {
    set text ".subckt other A B\n.ends\n.subckt ltg_ring P1 P2 P3 N1\n+ N2 N3 VBN VBP EN ENB VDDA VSS\n"
    testlib::expect "ports" [ringbench::ports $text ltg_ring] \
        {P1 P2 P3 N1 N2 N3 VBN VBP EN ENB VDDA VSS}
    testlib::expect_error "missing" {no subckt ltg_ring} {ringbench::ports ".subckt other A\n" ltg_ring}
}

testlib::test "ring bench counts stages from the phase ports" {
    testlib::expect "15" [ringbench::stages [ring_bench_test::ports 15]] 15
    testlib::expect "7" [ringbench::stages [ring_bench_test::ports 7]] 7
    testlib::expect_error "even" {odd count} {ringbench::stages [ring_bench_test::ports 4]}
    testlib::expect_error "none" {odd count} {ringbench::stages {VBN VBP EN ENB VDDA VSS}}
    testlib::expect_error "no rail" {no port VDDA} {
        ringbench::stages [lsearch -all -inline -not -exact [ring_bench_test::ports 3] VDDA]
    }
    testlib::expect_error "gap" {beyond stage} {
        ringbench::stages [concat [ring_bench_test::ports 3] P5 N5]
    }
}

testlib::test "ring bench deck starts every current from 0 V" {
    set deck [ringbench::deck /h.spice /n.spice ltg_ring [ring_bench_test::ports 3] 3.3 -40]
    testlib::expect "title" [lindex [split $deck \n] 0] "* ring bench : ltg_ring frequency, supply current and start-up"
    testlib::expect "tran with uic" [regexp -all {\n  tran [^\n]* uic} $deck] 6
    testlib::expect "currents" [regexp -all {alter ibias dc=} $deck] 3
    testlib::expect "temperature" [regexp {\n\.temp -40\n} $deck] 1
    testlib::expect "dut" [regexp {\nxdut p1 p2 p3 n1 n2 n3 vbn vbp en enb vdda 0 ltg_ring\n} $deck] 1
    testlib::expect "stage rises" [regexp -all {meas tran t3 when vd3=0 rise=1} $deck] 3
}

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

testlib::test "ring bench log reader takes every raw value" {
    set text {}
    foreach ua {1 2 4} {
        foreach key {ta tb iavg s1 s2 s3} value {1e-6 3e-6 -5e-6 1.1e-6 1.2e-6 1.3e-6} {
            append text "raw ${ua}ua $key $value\n"
        }
    }
    set raw [ringbench::raw "noise\n$text" 3]
    testlib::expect "s2 at 4 uA" [dict get $raw 4ua s2] 1.2e-6
    testlib::expect_error "missing key" {no s3 for 2 uA} {
        ringbench::raw [string map {"raw 2ua s3 1.3e-6\n" ""} $text] 3
    }
    testlib::expect_error "garbled value" {garbled line} {
        ringbench::raw "${text}raw 1ua ta 1.0e-6x\n" 3
    }
    testlib::expect_error "short line" {garbled line} {ringbench::raw "${text}raw 1ua ta\n" 3}
    testlib::expect_error "empty log" {no ta for 1 uA} {ringbench::raw "" 3}
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

testlib::test "ring bench figures of an even one-wavefront ring" {
    set fig [ringbench::figures [ring_bench_test::values 15 20e-9 1] 15]
    testlib::expect_near "f" [dict get $fig f_mhz] [expr {1e-6 / (30 * 20e-9)}] 1e-9
    testlib::expect "modes" [dict get $fig modes] 1
    testlib::expect_near "phase" [dict get $fig phase] 0 1e-6
    testlib::expect_near "current" [dict get $fig i_ua] 5.0 1e-9
}

testlib::test "ring bench counts three wavefronts" {
    set fig [ringbench::figures [ring_bench_test::values 15 20e-9 3] 15]
    testlib::expect "modes" [dict get $fig modes] 3
    testlib::expect_near "f" [dict get $fig f_mhz] [expr {3e-6 / (30 * 20e-9)}] 1e-9
}

testlib::test "ring bench prints 0 for a stalled ring" {
    set values [ring_bench_test::values 15 20e-9 1]
    foreach case {{ta -1} {tb -1} {s7 -1}} {
        set fig [ringbench::figures [dict merge $values $case] 15]
        testlib::expect "f with $case" [dict get $fig f_mhz] 0
        testlib::expect "modes with $case" [dict get $fig modes] 0
    }
    set fig [ringbench::figures [dict merge $values {tb 0.5e-6}] 15]
    testlib::expect "tb before ta" [dict get $fig f_mhz] 0
}

testlib::test "ring bench phase error takes the worst stage in either order" {
    set a [ringbench::figures [ring_bench_test::values 15 20e-9 1 {3 0.2 7 -0.4}] 15]
    set b [ringbench::figures [ring_bench_test::values 15 20e-9 1 {3 -0.4 7 0.2}] 15]
    testlib::expect_near "3 then 7" [dict get $a phase] 0.4 1e-6
    testlib::expect_near "7 then 3" [dict get $b phase] 0.4 1e-6
    set c [ringbench::figures [ring_bench_test::values 15 20e-9 1 {15 0.26}] 15]
    testlib::expect_near "last stage" [dict get $c phase] 0.26 1e-6
}

testlib::test "ring bench report names every figure" {
    set raw {}
    foreach ua {1 2 4} {
        dict set raw ${ua}ua [ring_bench_test::values 3 [expr {20e-9 / $ua}] 1]
    }
    set lines [split [ringbench::report $raw 3] \n]
    testlib::expect "count" [llength $lines] 12
    testlib::expect "first" [lindex $lines 0] "f_1ua_mhz = [format %.5f [expr {1e-6 / (6 * 20e-9)}]]"
    testlib::expect "modes" [lindex $lines 6] "modes_2ua = 1"
}

testlib::test "ring bench stops without its environment" {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {ringbench::main} message]
    array set ::env $saved
    testlib::expect "status" $status 1
    testlib::expect "message" [regexp {SIGNOFF_HEADER is not set} $message] 1
}

# ------------------------------------------------------------------------------
# Delay-cell short on the extracted ring
# ------------------------------------------------------------------------------

# The sign-off netlist of ltg_ring with every stage's outputs joined, as the
# delay-cell short joins OUTP and OUTN in each stage, run by the bench deck
# at 4 uA at tt and 27 C. The same run without the short must oscillate.
proc ring_bench_test::run_short {short} {
    global root
    set source [file join $root build signoff lovtherm netlists ltg_ring.spice]
    if {![file readable $source]} {
        error "no sign-off netlist $source (run signoff first)"
    }
    set fd [open $source]
    set text [read $fd]
    close $fd
    set ports [ringbench::ports $text ltg_ring]
    set stages [ringbench::stages $ports]
    set dir [file join $root build tests ring_short [expr {$short ? "short" : "clean"}]]
    file mkdir $dir
    if {$short} {
        regsub {(?n)^\.subckt ltg_ring } $text ".subckt ltg_ring_inner " text
        set inner {}
        foreach port $ports {
            lappend inner [expr {[regexp {^N(\d+)$} $port -> k] ? "P$k" : $port}]
        }
        append text "\n.subckt ltg_ring [join $ports]\nxinner [join $inner] ltg_ring_inner\n.ends\n"
    }
    set netlist [file join $dir netlist.spice]
    set header [file join $dir header.spice]
    set fd [open $netlist w]
    puts $fd $text
    close $fd
    set fd [open $header w]
    puts $fd [spice::corner_header tt]
    close $fd
    set saved $ringbench::currents
    set ringbench::currents {4}
    set status [catch {
        set log [spice::run [ringbench::deck $header $netlist ltg_ring $ports 3.3 27] $dir]
        set fig [ringbench::figures [dict get [ringbench::raw $log $stages] 4ua] $stages]
    } message]
    set ringbench::currents $saved
    if {$status} {
        error $message
    }
    return $fig
}

testlib::test "ring bench prints 0 for the extracted ring with every stage output shorted" {
    set fig [ring_bench_test::run_short 1]
    testlib::expect "f" [dict get $fig f_mhz] 0
    testlib::expect "modes" [dict get $fig modes] 0
}

testlib::test "ring bench runs the extracted ring without the short" {
    set fig [ring_bench_test::run_short 0]
    testlib::expect "modes" [dict get $fig modes] 1
    if {[dict get $fig f_mhz] < 2.0} {
        error "f [dict get $fig f_mhz] MHz at 4 uA, at least 2 MHz expected"
    }
}
