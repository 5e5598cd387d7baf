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

# raw release values: the rises of values, a three-wavefront start with
# rises at 0.1 and 0.3 us, every output at its power-down level but for the
# departures in offsets (a dict {p3 0.2 n5 -0.1}: volts added)
proc ring_bench_test::release_values {stages delay modes {offsets {}}} {
    set values [dict merge [values $stages $delay $modes] {w1 1e-7 w2 3e-7}]
    for {set k 1} {$k <= $stages} {incr k} {
        dict set values p$k 3.3
        dict set values n$k 0.0
    }
    dict for {key volts} $offsets {
        dict set values $key [expr {[dict get $values $key] + $volts}]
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

testlib::test "ring bench deck starts every current from 0 V in power-down" {
    set deck [ringbench::deck /h.spice /n.spice ltg_ring [ring_bench_test::ports 3] 3.3 -40]
    testlib::expect "title" [lindex [split $deck \n] 0] "* ring bench : ltg_ring frequency, supply current and start-up"
    testlib::expect "tran with uic" [regexp -all {\n  tran [^\n]* uic} $deck] 6
    testlib::expect "currents" [regexp -all {alter ibias dc=} $deck] 3
    testlib::expect "temperature" [regexp {\n\.temp -40\n} $deck] 1
    testlib::expect "dut" [regexp {\nxdut p1 p2 p3 n1 n2 n3 vbn vbp en enb vdda 0 ltg_ring\n} $deck] 1
    testlib::expect "stage rises" [regexp -all {meas tran t3 when vd3=0 rise=1} $deck] 3
    set r $ring::release
    testlib::expect "power-down start" [regexp "\nven +en +0 +pwl\\(0 0 $r 0 " $deck] 1
    testlib::expect "rises after release" [regexp -all "meas tran t\[ab\] when vd1=0 rise=\\d+ td=$r\n" $deck] 12
    testlib::expect "power-down operating points" [regexp -all {\n  op\n} $deck] 2
    set high $ringbench::vdd_high
    testlib::expect "second supply" \
        [regexp "alter vdda dc=$high\n  alter vddb dc=$high\n  alter venb dc=$high\n  op\n" $deck] 1
    testlib::expect "supply restored" \
        [regexp {alter vdda dc=3.3\n  alter vddb dc=3.3\n  alter venb dc=3.3\n} $deck] 1
}

testlib::test "ring bench release deck: three wavefronts, power-down, release" {
    set deck [ringbench::release_deck /h.spice /n.spice ltg_ring [ring_bench_test::ports 15] 3.3 125]
    lassign [ringbench::release_times] pd_from release tstop
    if {!($pd_from > 0 && $release > $pd_from && $tstop > $release)} {
        error "release times out of order: $pd_from $release $tstop"
    }
    testlib::expect_near "power-down length" [expr {$release - $pd_from}] $ring::release 1e-15
    # stages 1-5 and 11-15 high, 6-10 low
    foreach {k p n} {1 3.3 0 5 3.3 0 6 0 3.3 10 0 3.3 11 3.3 0 15 3.3 0} {
        testlib::expect "stage $k" [regexp " v\\(p$k\\)=$p v\\(n$k\\)=${n}( |\n)" $deck] 1
    }
    testlib::expect "no uic" [regexp {uic} $deck] 0
    testlib::expect "enables" [regexp "\nven +en +0 +pwl\\(0 3.3 $pd_from 3.3 \\S+ 0 $release 0 \\S+ 3.3\\)" $deck] 1
    testlib::expect "current" [regexp "ibias vddb vbn dc ${ringbench::release_ua}u" $deck] 1
    testlib::expect "outputs read" [regexp -all "find v\\(\[pn\]\\d+\\) at=" $deck] 30
    testlib::expect "rises after release" [regexp -all "when vd1=0 rise=\\d+ td=$release\n" $deck] 2
    testlib::expect "stage rises" [regexp -all {meas tran t\d+ when vd\d+=0 rise=1 td=} $deck] 15
}

testlib::test "ring bench supplies refuse a power-down that does not end before release" {
    set cell [file join $root cells ltg_dcell ltg_dcell.spice]
    testlib::expect_error "after" {must be positive and end before} {ring::supplies $cell 3.3 2e-6 1e-7 2e-7}
    testlib::expect_error "equal" {must be positive and end before} {ring::supplies $cell 3.3 2e-6 1e-7 1e-7}
    testlib::expect_error "zero" {must be positive and end before} {ring::supplies $cell 3.3 2e-6 1e-7 0}
    testlib::expect_error "garbled" {must be positive and end before} {ring::supplies $cell 3.3 2e-6 1e-7 x}
    set lines [ring::supplies $cell 3.3 2e-6 2e-7 1e-7]
    testlib::expect "enb" [regexp {venb enb  0 pwl\(0 0 1e-7 0 \S+ 3.3 2e-7 3.3 \S+ 0\)} [join $lines \n]] 1
}

testlib::test "ring bench sums the wiring on the output nodes" {
    set text [join {
        ".subckt other P1 N1"
        "C0 P1 N1 1e-15"
        ".ends"
        ".subckt ltg_ring P1 P2 P3 N1 N2 N3 VBN VBP EN ENB VDDA VSS"
        "C1 P1 VSS 2e-15"
        "C2 P2 N3 3f"
        "+ "
        "c3 EN VSS 5e-15"
        "C4 x1_vbot N2 0.5fF"
        "X1 P1 N1 VSS ltg_dcell"
        ".ends"
    } \n]
    # C2 counts at both ends, C3 touches no output, the other subckt is out
    testlib::expect_near "sum" [ringbench::output_wiring $text ltg_ring] 8.5 1e-9
    testlib::expect_error "none" {no capacitor on the output nodes} {
        ringbench::output_wiring ".subckt ltg_ring P1 N1\nC1 EN VSS 1e-15\n.ends" ltg_ring
    }
    testlib::expect_error "garbled" {garbled capacitor} {
        ringbench::output_wiring ".subckt ltg_ring P1 N1\nC1 P1 VSS one\n.ends" ltg_ring
    }
    testlib::expect_error "short" {garbled capacitor} {
        ringbench::output_wiring ".subckt ltg_ring P1 N1\nC1 P1 VSS\n.ends" ltg_ring
    }
    testlib::expect_error "no subckt" {no capacitor} {ringbench::output_wiring "" ltg_ring}
}

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

testlib::test "ring bench log reader takes every raw value" {
    set text "raw pd ipd 1.5e-9\nraw pd ipd_high 2.5e-9\n"
    foreach ua {1 2 4} {
        foreach key {ta tb iavg s1 s2 s3} value {1e-6 3e-6 -5e-6 1.1e-6 1.2e-6 1.3e-6} {
            append text "raw ${ua}ua $key $value\n"
        }
    }
    set raw [ringbench::raw "noise\n$text" 3]
    testlib::expect "power-down current" [dict get $raw pd ipd_high] 2.5e-9
    testlib::expect_error "no power-down current" {no ipd for pd} {
        ringbench::raw [string map {"raw pd ipd 1.5e-9\n" ""} $text] 3
    }
    testlib::expect_error "kind" {unknown kind} {ringbench::raw $text 3 other}
    testlib::expect "s2 at 4 uA" [dict get $raw 4ua s2] 1.2e-6
    testlib::expect_error "missing key" {no s3 for 2ua} {
        ringbench::raw [string map {"raw 2ua s3 1.3e-6\n" ""} $text] 3
    }
    testlib::expect_error "garbled value" {garbled line} {
        ringbench::raw "${text}raw 1ua ta 1.0e-6x\n" 3
    }
    testlib::expect_error "short line" {garbled line} {ringbench::raw "${text}raw 1ua ta\n" 3}
    testlib::expect_error "empty log" {no ipd for pd} {ringbench::raw "" 3}
}

testlib::test "ring bench log reader takes the release run" {
    set text ""
    foreach {key value} {w1 1e-7 w2 3e-7 ta 1e-6 tb 2e-6 iavg 0 s1 1.1e-6 s2 1.2e-6 s3 1.3e-6
                         p1 3.3 n1 0 p2 3.29 n2 0.01 p3 3.3 n3 0} {
        append text "raw rel $key $value\n"
    }
    set raw [ringbench::raw $text 3 release]
    testlib::expect "n2" [dict get $raw rel n2] 0.01
    testlib::expect_error "no output" {no n3 for rel} {
        ringbench::raw [string map {"raw rel n3 0\n" ""} $text] 3 release
    }
    testlib::expect_error "no start" {no w2 for rel} {
        ringbench::raw [string map {"raw rel w2 3e-7\n" ""} $text] 3 release
    }
    testlib::expect_error "main log" {no w1 for rel} {ringbench::raw "raw 1ua ta 1e-6\n" 3 release}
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
    set raw [dict create pd {ipd 2.5e-9 ipd_high 3e-9}]
    foreach ua {1 2 4} {
        dict set raw ${ua}ua [ring_bench_test::values 3 [expr {20e-9 / $ua}] 1]
    }
    set lines [split [ringbench::report $raw 3] \n]
    testlib::expect "count" [llength $lines] 14
    testlib::expect "first" [lindex $lines 0] "f_1ua_mhz = [format %.5f [expr {1e-6 / (6 * 20e-9)}]]"
    testlib::expect "modes" [lindex $lines 6] "modes_2ua = 1"
    testlib::expect "power-down" [lindex $lines 12] "ipd_na = 2.5000"
    testlib::expect "power-down at 3.6 V" [lindex $lines 13] "ipd_high_na = 3.0000"
    set rel [ringbench::release_figures [ring_bench_test::release_values 15 20e-9 1] 15 1.5 3.3]
    set lines [split [ringbench::report $raw 3 $rel 1.5] \n]
    testlib::expect "count with release" [llength $lines] 21
    testlib::expect "hand" [lindex $lines 14] "f_hand_mhz = 1.50000"
    testlib::expect "ratio" [lindex $lines 19] [format "release_ratio = %.4f" [expr {1e-6 / (30 * 20e-9) / 1.5}]]
    testlib::expect "modes" [lindex $lines 20] "modes_release = 1"
}

# ------------------------------------------------------------------------------
# Release figures
# ------------------------------------------------------------------------------

testlib::test "ring bench release figures of a ring back in its fundamental" {
    set f [expr {1e-6 / (30 * 20e-9)}]
    set rel [ringbench::release_figures [ring_bench_test::release_values 15 20e-9 1] 15 $f 3.3]
    testlib::expect_near "ratio" [dict get $rel ratio] 1.0 1e-9
    testlib::expect "modes" [dict get $rel modes] 1
    testlib::expect_near "before" [dict get $rel before_mhz] 5.0 1e-9
    testlib::expect_near "before ratio" [dict get $rel before_ratio] [expr {5.0 / $f}] 1e-9
    testlib::expect_near "state" [dict get $rel state_v] 0 1e-12
}

testlib::test "ring bench release figures just past the row's limits" {
    # three wavefronts: three times the fundamental
    set f [expr {1e-6 / (30 * 20e-9)}]
    set rel [ringbench::release_figures [ring_bench_test::release_values 15 20e-9 3] 15 $f 3.3]
    testlib::expect_near "three" [dict get $rel ratio] 3.0 1e-9
    testlib::expect "modes" [dict get $rel modes] 3
    # a hand figure a little low or high puts the same ring just past 1.5
    # and just under 0.5
    set high [ringbench::release_figures [ring_bench_test::release_values 15 20e-9 1] 15 [expr {$f / 1.501}] 3.3]
    testlib::expect "past 1.5" [expr {[dict get $high ratio] > 1.5}] 1
    set low [ringbench::release_figures [ring_bench_test::release_values 15 20e-9 1] 15 [expr {$f / 0.499}] 3.3]
    testlib::expect "under 0.5" [expr {[dict get $low ratio] < 0.5}] 1
    # a stalled ring after release reads 0
    set stall [ringbench::release_figures [dict merge [ring_bench_test::release_values 15 20e-9 1] {tb -1}] 15 $f 3.3]
    testlib::expect "stalled" [dict get $stall ratio] 0.0
}

testlib::test "ring bench power-down state takes the worst output in either order" {
    set a [ringbench::release_figures [ring_bench_test::release_values 3 20e-9 1 {p2 -0.2 n3 0.05}] 3 1 3.3]
    set b [ringbench::release_figures [ring_bench_test::release_values 3 20e-9 1 {p2 -0.05 n3 0.2}] 3 1 3.3]
    testlib::expect_near "p then n" [dict get $a state_v] 0.2 1e-9
    testlib::expect_near "n then p" [dict get $b state_v] 0.2 1e-9
    set c [ringbench::release_figures [ring_bench_test::release_values 3 20e-9 1 {p1 0.101}] 3 1 3.3]
    testlib::expect_near "OUTP above the supply counts" [dict get $c state_v] 0.101 1e-9
}

testlib::test "ring bench release figures refuse a bad hand figure and read a missing start as 0" {
    set values [ring_bench_test::release_values 3 20e-9 1]
    testlib::expect_error "zero" {must be positive} {ringbench::release_figures $values 3 0 3.3}
    testlib::expect_error "garbled" {must be positive} {ringbench::release_figures $values 3 x 3.3}
    set rel [ringbench::release_figures [dict merge $values {w2 -1}] 3 1 3.3]
    testlib::expect "no second rise" [dict get $rel before_mhz] 0.0
    set rel [ringbench::release_figures $values 3 1 3.3 2.9e-7]
    testlib::expect "second rise after power-down began" [dict get $rel before_mhz] 0.0
    set rel [ringbench::release_figures $values 3 1 3.3 3.1e-7]
    testlib::expect_near "second rise just before" [dict get $rel before_mhz] 5.0 1e-9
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
