# ==============================================================================
# test_ring_floor.tcl : ring floor bench inputs, deck and comparison
# ==============================================================================

source [file join $root benches ring_floor.tcl]

# ------------------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------------------

testlib::test "ring floor reads the bench points of one corner and temperature" {
    set dir [file join $root tests cases ring_floor]
    set values [file join $dir values.csv]
    testlib::expect "ss -40" [ringfloor::points $values ss -40] {{1 0.69148} {2 1.34257} {4 2.56877}}
    testlib::expect "fs -40" [ringfloor::points $values fs -40] {{1 0.67527} {2 1.31728} {4 2.54272}}
    testlib::expect "tt 125" [ringfloor::points $values tt 125] {{1 0.87345} {2 1.63995} {4 3.03429}}
    testlib::expect "line feeds only" [ringfloor::points [file join $dir lf_endings.csv] ss -40] \
        {{1 0.69148} {2 1.34257} {4 2.46877}}

    # the one row left out, and the rows of a point the file does not hold
    testlib::expect_error "missing row" {0 values of ring_oscillates_4ua at ss temp=-40} {
        ringfloor::points [file join $dir missing_row.csv] ss -40
    }
    testlib::expect "other corner still read" [ringfloor::points [file join $dir missing_row.csv] fs -40] \
        {{1 0.67527} {2 1.31728} {4 2.54272}}
    testlib::expect_error "no such point" {0 values of ring_oscillates_1ua at ss temp=-45} {
        ringfloor::points $values ss -45
    }
    testlib::expect_error "other kit" {0 values of ring_oscillates_1ua at nokit temp=-40} {
        ringfloor::points $values nokit -40
    }
    testlib::expect_error "repeated row" {2 values of ring_oscillates_2ua} {
        ringfloor::points [file join $dir repeated_row.csv] ss -40
    }
    testlib::expect_error "garbled value" {ring_oscillates_2ua at ss temp=-40 is '1.3425x MHz'} {
        ringfloor::points [file join $dir garbled_value.csv] ss -40
    }
    testlib::expect_error "garbled line" {garbled line} {
        ringfloor::points [file join $dir garbled_line.csv] ss -40
    }
    testlib::expect_error "schematic" {on the 'schematic' netlist} {
        ringfloor::points [file join $dir schematic.csv] ss -40
    }
    testlib::expect_error "unit" {'1.34257 kHz'} {
        ringfloor::points [file join $dir unit.csv] ss -40
    }
    testlib::expect_error "header" {unexpected header} {
        ringfloor::points [file join $dir bad_header.csv] ss -40
    }
    testlib::expect_error "no file" {cannot read} {
        ringfloor::points [file join $dir none.csv] ss -40
    }
}

testlib::test "ring floor starving current from the recorded points" {
    set points [ringfloor::points [file join $root tests cases ring_floor values.csv] ss -40]
    set floor [hand::starving_current $points 1.5]
    set n [expr {log(2.56877 / 1.34257) / log(2)}]
    testlib::expect_near "exponent between 2 and 4 uA" [dict get $floor exponent] $n 1e-12
    testlib::expect_near "current" [dict get $floor current] [expr {2 * pow(1.5 / 1.34257, 1 / $n)}] 1e-12
    testlib::expect "inside" [dict get $floor extrapolated] 0
}

# ------------------------------------------------------------------------------
# Resistor factor of the model header
# ------------------------------------------------------------------------------

testlib::test "ring floor takes the resistor factor from the header's own parameter file" {
    set kit [file join $root tests cases ring_floor kit]
    set header "* header\n.include $kit/parameters_fet_ss.spice\n.include $kit/parameters_res_high.spice\n"
    testlib::expect_near "high" [ringfloor::resistor_factor $header] 0.8 1e-12
    testlib::expect_near "nominal" \
        [ringfloor::resistor_factor [string map {res_high res_nom} $header]] 1.0 1e-12
    testlib::expect_error "no file" {cannot read} \
        {ringfloor::resistor_factor [string map {res_high res_low} $header]}
    testlib::expect_error "none" {0 resistor parameter files} {ringfloor::resistor_factor "* header"}
    testlib::expect_error "two" {2 resistor parameter files} {
        ringfloor::resistor_factor "$header.include $kit/parameters_res_nom.spice\n"
    }
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    testlib::expect_near "kit at ss" [ringfloor::resistor_factor [spice::corner_header ss]] \
        [expr {2000.0 / 2300}] 1e-12
    testlib::expect_near "kit at sf" [ringfloor::resistor_factor [spice::corner_header sf]] 1.0 1e-12
}

# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

testlib::test "ring floor deck runs the ring bench's bias at the floor current" {
    set ports {}
    foreach side {P N} {
        for {set k 1} {$k <= 15} {incr k} {
            lappend ports $side$k
        }
    }
    lappend ports VBN VBP EN ENB VDDA VSS
    set deck [ringfloor::deck /x/header.spice /x/ltg_ring.spice $ports 2.2516]
    testlib::expect "title" [lindex [split $deck \n] 0] \
        "* ring floor bench : ltg_ring at the starving current of the floor"
    testlib::expect "header" [regexp {\n\.include /x/header\.spice\n\.include /x/ltg_ring\.spice\n} $deck] 1
    testlib::expect "temp" [regexp {\n\.temp -40\n} $deck] 1
    testlib::expect "current" [regexp {\nibias vddb vbn dc 2\.2516u\n} $deck] 1
    testlib::expect "pmos diode fingers" \
        [regexp {\nXMB3 vbp vbp vddb vddb +sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=2.0 m=2\n} $deck] 1
    set nodes [string tolower [lrange $ports 0 29]]
    testlib::expect "ring" [expr {[string first "\nxdut $nodes vbn vbp en enb vdda 0 ltg_ring\n" $deck] > 0}] 1
    testlib::expect "tolerance" [regexp {\n\.option reltol=1e-4 klu\n} $deck] 1
    set r $ring::release
    testlib::expect "rises" [regexp "rise=2 td=$r\n.*rise=3 td=$r\n" $deck] 1
    testlib::expect "uic" [regexp {\n  tran 1n \S+ 0 4n uic\n} $deck] 1
}

testlib::test "ring floor reads its log" {
    testlib::expect_near "f" [ringfloor::frequency "x\nraw floor ta 2.0e-6\nraw floor tb 2.6667e-6\n"] \
        [expr {1 / 0.6667e-6 / 1e6}] 1e-9
    testlib::expect "stalled" [ringfloor::frequency "raw floor ta -1\nraw floor tb -1"] 0.0
    testlib::expect "one rise" [ringfloor::frequency "raw floor ta 2e-6\nraw floor tb -1"] 0.0
    testlib::expect_error "missing" {no tb in the log} {ringfloor::frequency "raw floor ta 2e-6"}
    testlib::expect_error "empty" {no ta in the log} {ringfloor::frequency ""}
    testlib::expect_error "garbled" {garbled line} {ringfloor::frequency "raw floor ta 2e-6\nraw floor tb x"}
}

# ------------------------------------------------------------------------------
# Comparison with the floor
# ------------------------------------------------------------------------------

testlib::test "ring floor comparison holds the frequency within 3% of 1.5 MHz" {
    testlib::expect "equal"          [ringfloor::agrees 1.5 1.5] 1
    testlib::expect "2.9% over"      [ringfloor::agrees 1.5435 1.5] 1
    testlib::expect "3.1% over"      [ringfloor::agrees 1.5465 1.5] 0
    testlib::expect "2.9% under"     [ringfloor::agrees 1.4565 1.5] 1
    testlib::expect "3.1% under"     [ringfloor::agrees 1.4535 1.5] 0
    # 1.456 is 2.93% under 1.5, while 1.5 is 3.02% over 1.456
    testlib::expect "floor second"   [ringfloor::agrees 1.456 1.5] 1
    testlib::expect "floor first"    [ringfloor::agrees 1.5 1.456] 0
    testlib::expect "other tolerance" [ringfloor::agrees 1.4535 1.5 0.035] 1
    testlib::expect_error "stalled ring" {positive finite} {ringfloor::agrees 0 1.5}
    testlib::expect_error "garbled" {positive finite} {ringfloor::agrees 1.5MHz 1.5}
    testlib::expect_error "missing" {positive finite} {ringfloor::agrees {} 1.5}
    testlib::expect_error "no floor" {positive finite} {ringfloor::agrees 1.5 0}
    testlib::expect_error "tolerance" {positive finite} {ringfloor::agrees 1.5 1.5 -0.03}
}

testlib::test "ring floor bench reads its options and refuses bad ones" {
    set saved [list $ringfloor::corner $ringfloor::temp]
    set paths [ringfloor::options {}]
    testlib::expect "default values" [dict get $paths values] \
        [file join $root build signoff lovtherm spec values.csv]
    testlib::expect "default netlist" [dict get $paths netlist] \
        [file join $root build signoff lovtherm netlists ltg_ring.spice]
    set paths [ringfloor::options {-values /x/v.csv -netlist /x/ring.spice -corner fs -temp 125}]
    testlib::expect "values" [dict get $paths values] /x/v.csv
    testlib::expect "netlist" [dict get $paths netlist] /x/ring.spice
    testlib::expect "point" [list $ringfloor::corner $ringfloor::temp] {fs 125}
    lassign $saved ringfloor::corner ringfloor::temp
    testlib::expect_error "corner" {unknown corner} {ringfloor::options {-corner nokit}}
    testlib::expect_error "temp" {not a temperature} {ringfloor::options {-temp cold}}
    testlib::expect_error "option" {unknown option} {ringfloor::options {-ua 2}}
    testlib::expect_error "pairs" {in pairs} {ringfloor::options {-corner}}
    lassign $saved ringfloor::corner ringfloor::temp
}

testlib::test "ring floor bench fails on a missing row before it simulates" {
    set dir [file join $root tests cases ring_floor]
    set status [catch {
        ringfloor::main [list -values [file join $dir missing_row.csv] -netlist [file join $dir values.csv]]
    } message]
    testlib::expect "fails" $status 1
    testlib::expect "names the row" [regexp {0 values of ring_oscillates_4ua} $message] 1
    testlib::expect_error "no netlist" {cannot read} {
        ringfloor::main [list -values [file join $dir values.csv] -netlist [file join $dir none.spice]]
    }
}
