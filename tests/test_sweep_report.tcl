# ==============================================================================
# test_sweep_report.tcl : report and gate of the f(I, T) sweep
# ==============================================================================

namespace eval sweeptest {
    variable script [file join $root benches dcell_sweep.tcl]
    variable cases  [file join $root tests cases sweep]
}

# Runs the sweep's report on the result files of dir; returns {status output}.
proc sweeptest::report {dir args} {
    variable script
    set status [catch {
        exec [info nameofexecutable] $script -report 1 -stepcheck 0 -out $dir {*}$args 2>@1
    } output]
    return [list $status $output]
}

# fresh copy of committed sweep results, by default those of every corner
proc sweeptest::copy {name {from ""}} {
    variable cases
    if {$from eq ""} {
        set from $cases
    }
    set dir [file join $::root build tests sweep $name]
    file delete -force $dir
    file mkdir $dir
    foreach file [glob -directory $from *.txt] {
        file copy $file $dir
    }
    return $dir
}

# A ring with f = k I exactly: D is T / 300 K and every residual is zero.
proc sweeptest::linear {name} {
    set dir [file join $::root build tests sweep $name]
    file delete -force $dir
    file mkdir $dir
    foreach corner {tt ss ff sf fs} k {2.2 2.1 2.3 2.4 2.0} {
        set fd [open [file join $dir $corner.txt] w]
        puts $fd "# corner $corner, 1.0 s"
        foreach t {-40 0 27 50 100 125} {
            set grid [lmap g {0.6 0.75 0.9 1.0 1.2 1.35 1.5 1.8} {expr {$g * 2.5e-6}}]
            foreach i [list {*}$grid [trim::sense_current 2.5e-6 $t] [trim::sense_current_si 2.5e-6 $t]] {
                puts $fd "$t $i [expr {$k * $i * 1e6}] 10.0"
            }
        }
        close $fd
    }
    return $dir
}

source [file join $root hand trim.tcl]

testlib::test "sweep report: committed results fail the gate at sf" {
    lassign [sweeptest::report [sweeptest::copy real]] status output
    testlib::expect "status" $status 1
    foreach {label want common} {ideal 0.428 0.360 silicon 0.772 0.678} {
        if {![regexp "gate, $label sensing: tt tilt (\\S+) per K, worst residual (\\S+) C at (\\S+), FAIL" \
                  $output -> tilt worst corner]} {
            error "no failing $label gate line in:\n$output"
        }
        testlib::expect "$label corner" $corner sf
        testlib::expect_near "$label worst" $worst $want 0.002
        if {![regexp "$label sensing, common tilt \\S+ per K: worst residual (\\S+) C at sf" $output -> cworst]} {
            error "no $label common-tilt line in:\n$output"
        }
        testlib::expect_near "$label common" $cworst $common 0.002
    }
    if {![regexp -line {^tt\s+5\.4317\s+\S+\s+\S+\s+\S+\s+3\.272\s+0\.100} $output]} {
        error "tt line differs from the recorded sweep:\n$output"
    }
}

testlib::test "sweep report: a linear ring passes the gate" {
    lassign [sweeptest::report [sweeptest::linear linear]] status output
    testlib::expect "status" $status 0
    foreach label {ideal silicon} {
        if {![regexp "gate, $label sensing: tt tilt \\S+ per K, worst residual 0\\.000 C at \\S+, PASS" $output]} {
            error "no passing $label gate line in:\n$output"
        }
    }
}

testlib::test "sweep report: a garbled corner file fails" {
    set dir [sweeptest::copy garbled]
    set fd [open [file join $dir sf.txt] a]
    puts $fd "27 2.5e-6 six 13.0"
    close $fd
    lassign [sweeptest::report $dir] status output
    testlib::expect "status" $status 1
    testlib::expect "message" [regexp {sf: unreadable line} $output] 1
}

testlib::test "sweep report: a missing corner file fails" {
    set dir [sweeptest::copy missing]
    file delete [file join $dir ff.txt]
    lassign [sweeptest::report $dir] status output
    testlib::expect "status" $status 1
    testlib::expect "message" [regexp {ff: no result file} $output] 1
}

# The sweep of the schematic as drawn (m fingers of w by l) at tt and sf.
testlib::test "sweep report: schematic as drawn fails the gate at sf" {
    set dir [sweeptest::copy drawn [file join $::root tests cases sweep_drawn]]
    lassign [sweeptest::report $dir -corners {tt sf}] status output
    testlib::expect "status" $status 1
    foreach {label want} {ideal 0.489 silicon 0.810} {
        if {![regexp "gate, $label sensing: tt tilt \\S+ per K, worst residual (\\S+) C at (\\S+), FAIL" \
                  $output -> worst corner]} {
            error "no failing $label gate line in:\n$output"
        }
        testlib::expect "$label corner" $corner sf
        testlib::expect "$label residual" $worst $want
    }
}

# The sweep of the stage with its main NMOS and NMOS enable switch at
# L = 0.8 um, at tt and sf.
testlib::test "sweep report: stage with 0.8 um main NMOS fails the gate at sf" {
    set dir [sweeptest::copy l08 [file join $::root tests cases sweep_l08]]
    lassign [sweeptest::report $dir -corners {tt sf}] status output
    testlib::expect "status" $status 1
    foreach {label want common} {ideal 0.355 0.198 silicon 0.525 0.388} {
        if {![regexp "gate, $label sensing: tt tilt \\S+ per K, worst residual (\\S+) C at (\\S+), FAIL" \
                  $output -> worst corner]} {
            error "no failing $label gate line in:\n$output"
        }
        testlib::expect "$label corner" $corner sf
        testlib::expect "$label residual" $worst $want
        if {![regexp "$label sensing, common tilt \\S+ per K: worst residual (\\S+) C at sf" $output -> cworst]} {
            error "no $label common-tilt line in:\n$output"
        }
        testlib::expect "$label common" $cworst $common
    }
    if {![regexp -line {^tt\s+4\.4312\s+11\.644\s} $output]} {
        error "tt line differs from the recorded sweep:\n$output"
    }
}
