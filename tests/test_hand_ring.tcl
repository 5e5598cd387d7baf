# ==============================================================================
# test_hand_ring.tcl : ring hand equation, ring deck and one ngspice point
# ==============================================================================

source [file join $root lib spice.tcl]
source [file join $root hand ring.tcl]
source [file join $root benches ring_deck.tcl]
source [file join $root benches ring.tcl]

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

testlib::test "hand stage delay and ring frequency" {
    testlib::expect_near "t_d" [hand::stage_delay 2e-6 10e-15 0.75] 3.75e-9 1e-15
    testlib::expect_near "f"   [hand::ring_freq 15 2e-6 10e-15 0.75] [expr {1 / (30 * 3.75e-9)}] 1e-3
    testlib::expect_near "3 stages" [hand::ring_freq 3 1e-6 1e-15 1.0] [expr {1 / 6e-9}] 1e-3
    testlib::expect_near "current" [hand::ring_current 15 8e6 10e-15 3.3] 7.92e-6 1e-12
}

testlib::test "hand ring refuses bad input" {
    testlib::expect_error "negative current" {positive finite} {hand::ring_freq 15 -2e-6 10e-15 0.75}
    testlib::expect_error "zero current"     {positive finite} {hand::stage_delay 0 10e-15 0.75}
    testlib::expect_error "garbled current"  {positive finite} {hand::stage_delay 2uA 10e-15 0.75}
    testlib::expect_error "missing swing"    {positive finite} {hand::stage_delay 2e-6 10e-15 {}}
    testlib::expect_error "two stages"       {at least 3} {hand::ring_freq 2 2e-6 10e-15 0.75}
    testlib::expect_error "half a stage"     {at least 3} {hand::ring_freq 15.5 2e-6 10e-15 0.75}
    testlib::expect_near  "smallest current" [hand::stage_delay 1e-15 1e-15 1.0] 1.0 1e-12
}

testlib::test "hand node capacitance from the cell's connections" {
    testlib::expect_near "cox" [hand::cox] [expr {3.9 * 8.854e-12 / 11.6e-9}] 1e-9
    set devices {}
    dict for {name dev} [schematic::devices [file join $root cells ltg_dcell ltg_dcell.spice] ltg_dcell] {
        dict set devices $name [dict merge $dev {w 1.0 l 1.0 m 1}]
    }
    # four gates on INP and OUTP of 1 um2 with both overlaps (two of each
    # type), six drains on OUTP (three of each type, the power-down device
    # and its matching load among them) with doubled overlap
    set cox [expr {[hand::cox] * 1e-12}]
    set want [expr {4 * $cox + 4 * 0.275e-15 + 4 * 0.194e-15 \
                    + 6 * 0.275e-15 + 6 * 0.194e-15}]
    testlib::expect_near "1 um devices" [hand::node_cap $devices] $want 1e-20

    # without the power-down device and its load, two drains fewer
    set bare [dict remove $devices XMPC XMND]
    testlib::expect_near "no power-down pair" [hand::node_cap $bare] \
        [expr {$want - 2 * 0.275e-15 - 2 * 0.194e-15}] 1e-20
    testlib::expect_error "no drain on OUTP" {no gate driven by OUTP or no drain on OUTP} {
        hand::node_cap [dict remove $devices XMP2 XMN2 XMP4 XMN4 XMPC XMND]
    }
    # three fingers of XMP2 (gate INN, drain OUTP) add two more drains
    set xmp2 [dict get $devices XMP2]
    testlib::expect_near "three fingers" \
        [hand::node_cap [dict replace $devices XMP2 [dict replace $xmp2 m 3]]] \
        [expr {$want + 2 * 2 * 0.194e-15}] 1e-20
    set xmp1 [dict get $devices XMP1]
    testlib::expect_error "no finger count" {has no m} {
        hand::node_cap [dict replace $devices XMP1 [dict remove $xmp1 m]]
    }
    testlib::expect_error "half a finger" {whole number} {
        hand::node_cap [dict replace $devices XMP1 [dict replace $xmp1 m 1.5]]
    }
    testlib::expect_error "garbled width" {positive finite} {
        hand::node_cap [dict replace $devices XMP1 [dict replace $xmp1 w x]]
    }
    testlib::expect_error "no width" {has no w} {
        hand::node_cap [dict replace $devices XMP1 [dict remove $xmp1 w]]
    }
    testlib::expect_error "model" {neither nfet nor pfet} {
        hand::node_cap [dict replace $devices XMP1 [dict replace $xmp1 model sky130_fd_pr__res_xhigh_po]]
    }
}

# ------------------------------------------------------------------------------
# Ring deck
# ------------------------------------------------------------------------------

testlib::test "ring deck wraps crossed and copies the bias sizes" {
    set deck [ring::deck -stages 15 -header "* header" -points {{27 2e-6} {125 2e-6}}]
    testlib::expect "stage 1" [regexp {\nX1\s+n15\s+p15\s+p1\s+n1\s} $deck] 1
    testlib::expect "stage 2" [regexp {\nX2\s+p1\s+n1\s+p2\s+n2\s} $deck] 1
    testlib::expect "stages" [regexp -all {\nX[0-9]+ } $deck] 15
    set sizes [ring::sizes [file join $root cells ltg_dcell ltg_dcell.spice]]
    set w [dict get $sizes XMNS w]
    set l [dict get $sizes XMNS l]
    testlib::expect "bias" [regexp "XMB1 vbn vbn 0 +0 +sky130_fd_pr__nfet_g5v0d10v5 w=$w l=$l m=1\n" $deck] 1
    testlib::expect "pmos diode fingers" \
        [regexp {XMB3 vbp vbp vddb vddb +sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=2.0 m=2\n} $deck] 1
    testlib::expect "points" [regexp -all {\n  tran } $deck] 2
    testlib::expect "temps" [regexp -all {option temp=} $deck] 2

    # power-down until the release, no initial condition, rises counted
    # from the release
    set r $ring::release
    testlib::expect "en" [regexp "\nven +en +0 +pwl\\(0 0 $r 0 \\S+ 3.3\\)" $deck] 1
    testlib::expect "enb" [regexp "\nvenb +enb +0 +pwl\\(0 3.3 $r 3.3 \\S+ 0\\)" $deck] 1
    testlib::expect "no ic" [regexp {\.ic\s} $deck] 0
    testlib::expect "rises after release" [regexp -all "when vd=0 rise=\\d+ td=$r\n" $deck] 4
}

testlib::test "ring deck refuses bad input" {
    testlib::expect_error "two stages" {at least 3} {ring::deck -stages 2 -header "*"}
    testlib::expect_error "no header"  {no model header} {ring::deck}
    testlib::expect_error "current"    {positive number} {ring::deck -header "*" -points {{27 -1e-6}}}
    testlib::expect_error "garbled"    {not \{temp current\}} {ring::deck -header "*" -points {{27}}}
    testlib::expect_error "option"     {unknown option} {ring::deck -header "*" -nokit 1}
    testlib::expect_error "wrap"       {crossed or straight} {ring::deck -header "*" -wrap twisted}
    testlib::expect_error "no cell"    {cannot read} {ring::deck -header "*" -cell /nonexistent.spice}
    set cell [file join $root cells ltg_dcell ltg_dcell.spice]
    testlib::expect_error "release 0"  {release time} {ring::supplies $cell 3.3 2e-6 0}
    testlib::expect_error "release garbled" {release time} {ring::supplies $cell 3.3 2e-6 50ns}
}

testlib::test "ring points reader" {
    set log "x\npoint 27 2e-6 8.9 10.7\npoint 125 2e-6 0 0.5\nend"
    set p [ring::points $log 2]
    testlib::expect "first" [lindex $p 0] {27 2e-6 8.9 10.7}
    testlib::expect "stopped ring" [lindex $p 1 2] 0
    testlib::expect_error "count" {1 points in the log, 2 expected} {ring::points "point 27 2e-6 8.9 10.7" 2}
    testlib::expect_error "garbled" {garbled line} {ring::points "point 27 2e-6 x 10.7" 1}
    testlib::expect_error "short" {garbled line} {ring::points "point 27 2e-6 8.9" 1}
}

testlib::test "ring sizes reader refuses a line without w and l" {
    set path [file join $root tests cases dcell_no_l.spice]
    testlib::expect_error "no l" {no w= or l=} {ring::sizes $path}
}

# A straight wrap-around leaves the differential loop non-inverting, so the
# ring latches and must print 0.
testlib::test "ring that does not oscillate gives 0" {
    set deck [ring::deck -stages 3 -wrap straight -header [spice::corner_header tt] \
        -points {{27 2e-6}} -fguess 1e12]
    set log [spice::run $deck [file join $root build tests ring_latched]]
    testlib::expect "f" [lindex [ring::points $log 1] 0 2] 0
}

# ------------------------------------------------------------------------------
# One point against ngspice
# ------------------------------------------------------------------------------

# tt, 27 C, 2 uA, 15 stages; the hand figures must be within a factor of 1.5
testlib::test "hand ring frequency and current against ngspice" {
    set cell [file join $root cells ltg_dcell ltg_dcell.spice]
    set hand [hand::cell_freq 15 2e-6 [schematic::devices $cell ltg_dcell]]
    set deck [ring::deck -stages 15 -header [spice::corner_header tt] \
        -points {{27 2e-6}} -cell $cell -fguess [expr {0.6 * $hand / 2e-6}]]
    set log [spice::run $deck [file join $root build tests hand_ring]]
    set f [expr {[lindex [ring::points $log 1] 0 2] * 1e6}]
    if {$f <= 0} {
        error "ring did not oscillate"
    }
    set ratio [expr {$hand / $f}]
    puts "     hand [format %.3f [expr {$hand / 1e6}]] MHz, ngspice [format %.3f [expr {$f / 1e6}]] MHz"
    if {$ratio > 1.5 || $ratio < 1 / 1.5} {
        error "hand $hand Hz and ngspice $f Hz differ by more than a factor of 1.5"
    }

    # ring current at the simulated frequency, 2 N C VDDA f
    set iring [expr {[lindex [ring::points $log 1] 0 3] * 1e-6}]
    set ihand [hand::ring_current 15 $f [hand::node_cap [schematic::devices $cell ltg_dcell]] 3.3]
    puts "     hand [format %.2f [expr {$ihand * 1e6}]] uA, ngspice [format %.2f [expr {$iring * 1e6}]] uA"
    if {$iring <= 0 || $ihand / $iring > 1.5 || $ihand / $iring < 1 / 1.5} {
        error "hand current $ihand A and ngspice $iring A differ by more than a factor of 1.5"
    }
}

# ------------------------------------------------------------------------------
# One point against the extracted ring of the sign-off run
# ------------------------------------------------------------------------------

# Sign-off figure from report.json.
proc hand_ring_figure {path name} {
    package require json
    if {![file readable $path]} {
        error "no sign-off report $path (run signoff first)"
    }
    set fd [open $path]
    set report [json::json2dict [read $fd]]
    close $fd
    if {![dict exists $report figures $name]} {
        error "report.json: no figure $name"
    }
    return [dict get $report figures $name]
}

# tt, 27 C, 2 uA on ltg_ring: the hand frequency with the extracted wiring
# of the output nodes shared among them, within a factor of 1.5.
testlib::test "hand ring frequency with wiring against the extracted ring" {
    set run [file join $root build signoff lovtherm]
    set f [expr {1e6 * [ringbench::signoff_value [file join $run spec values.csv] \
        ring_oscillates_2ua "tt temp=27" MHz]}]
    set total [hand_ring_figure [file join $run report.json] ltg_ring.wiring_fF]
    set path [file join $run netlists ltg_ring.spice]
    if {![file readable $path]} {
        error "no sign-off netlist $path (run signoff first)"
    }
    set fd [open $path]
    set wiring [ringbench::output_wiring [read $fd] ltg_ring]
    close $fd
    puts "     output wiring [format %.1f $wiring] fF, whole ring [format %.1f $total] fF"
    set devices [schematic::devices [file join $root cells ltg_dcell ltg_dcell.spice] ltg_dcell]
    set hand [hand::cell_freq 15 2e-6 $devices [hand::wire_per_node 15 $wiring]]
    puts "     hand [format %.3f [expr {$hand / 1e6}]] MHz, extracted [format %.3f [expr {$f / 1e6}]] MHz"
    set ratio [expr {$hand / $f}]
    if {$ratio > 1.5 || $ratio < 1 / 1.5} {
        error "hand $hand Hz and extracted $f Hz differ by more than a factor of 1.5"
    }
}

testlib::test "hand ring wiring share refuses bad input" {
    testlib::expect_near "share" [hand::wire_per_node 15 300] 10e-15 1e-20
    testlib::expect_error "no wiring" {positive finite} {hand::wire_per_node 15 0}
    testlib::expect_error "garbled" {positive finite} {hand::wire_per_node 15 1e3fF}
    testlib::expect_error "even" {at least 3} {hand::wire_per_node 2 300}
    testlib::expect_error "negative wire" {at least 0} {hand::cell_freq 15 2e-6 {} -1e-15}
    set devices [schematic::devices [file join $root cells ltg_dcell ltg_dcell.spice] ltg_dcell]
    set bare [hand::cell_freq 15 2e-6 $devices]
    set wired [hand::cell_freq 15 2e-6 $devices [hand::node_cap $devices]]
    testlib::expect_near "twice the load, half the frequency" [expr {$bare / $wired}] 2.0 1e-9
}

testlib::test "sign-off values reader refuses garbled files" {
    set dir [file join $root tests cases ring_values]
    testlib::expect "good" [ringbench::signoff_value [file join $dir good.csv] ring_oscillates_2ua "tt temp=27" MHz] 1.97
    testlib::expect_error "header" {unexpected header} {
        ringbench::signoff_value [file join $dir bad_header.csv] ring_oscillates_2ua "tt temp=27" MHz
    }
    testlib::expect_error "garbled" {garbled line} {
        ringbench::signoff_value [file join $dir garbled.csv] ring_oscillates_2ua "tt temp=27" MHz
    }
    testlib::expect_error "schematic" {schematic} {
        ringbench::signoff_value [file join $dir schematic.csv] ring_oscillates_2ua "tt temp=27" MHz
    }
    testlib::expect_error "missing" {0 values} {
        ringbench::signoff_value [file join $dir good.csv] ring_oscillates_2ua "ss temp=27" MHz
    }
    testlib::expect_error "no file" {cannot read} {
        ringbench::signoff_value [file join $dir none.csv] ring_oscillates_2ua "tt temp=27" MHz
    }
}

# ------------------------------------------------------------------------------
# Starving and reference current for a target frequency
# ------------------------------------------------------------------------------

testlib::test "hand starving current interpolates between the bracketing points" {
    # f = 0.7 I^0.95 from 1 to 2 uA and f = 1.35 (I/2)^0.9 from 2 to 4 uA
    set f2 [expr {0.7 * pow(2, 0.95)}]
    set f4 [expr {$f2 * pow(2, 0.9)}]
    set points [list {1 0.7} [list 2 $f2] [list 4 $f4]]

    # upper pair, lower pair, and each point itself
    set upper [hand::starving_current $points [expr {$f2 * pow(1.5, 0.9)}]]
    testlib::expect_near "upper current" [dict get $upper current] 3.0 1e-9
    testlib::expect_near "upper exponent" [dict get $upper exponent] 0.9 1e-9
    testlib::expect "upper inside" [dict get $upper extrapolated] 0
    set lower [hand::starving_current $points [expr {0.7 * pow(1.5, 0.95)}]]
    testlib::expect_near "lower current" [dict get $lower current] 1.5 1e-9
    testlib::expect_near "lower exponent" [dict get $lower exponent] 0.95 1e-9
    testlib::expect "lower inside" [dict get $lower extrapolated] 0
    foreach point $points {
        lassign $point current freq
        set at [hand::starving_current $points $freq]
        testlib::expect_near "at $current" [dict get $at current] $current 1e-9
        testlib::expect "at $current inside" [dict get $at extrapolated] 0
    }

    # just past each end: extended from the nearest two, and flagged
    set below [hand::starving_current $points 0.6999]
    testlib::expect "below flagged" [dict get $below extrapolated] 1
    testlib::expect_near "below exponent" [dict get $below exponent] 0.95 1e-9
    testlib::expect_near "below" [dict get $below current] [expr {pow(0.6999 / 0.7, 1 / 0.95)}] 1e-9
    set above [hand::starving_current $points [expr {$f4 * 1.0001}]]
    testlib::expect "above flagged" [dict get $above extrapolated] 1
    testlib::expect_near "above exponent" [dict get $above exponent] 0.9 1e-9
    testlib::expect_near "above" [dict get $above current] [expr {4 * pow(1.0001, 1 / 0.9)}] 1e-9

    # two points only
    set two [hand::starving_current {{2 1.0} {4 1.8}} 1.5]
    testlib::expect_near "two points" [dict get $two current] \
        [expr {2 * pow(1.5, log(2) / log(1.8))}] 1e-9
}

testlib::test "hand starving current refuses bad points and targets" {
    set points {{1 0.7} {2 1.34} {4 2.57}}
    testlib::expect_error "zero target" {positive finite} {hand::starving_current $points 0}
    testlib::expect_error "negative target" {positive finite} {hand::starving_current $points -1.5}
    testlib::expect_error "garbled target" {positive finite} {hand::starving_current $points 1.5MHz}
    testlib::expect_error "missing target" {positive finite} {hand::starving_current $points {}}
    testlib::expect_error "NaN target" {positive finite} {hand::starving_current $points NaN}
    testlib::expect_error "one point" {1 bench points} {hand::starving_current {{2 1.34}} 1.5}
    testlib::expect_error "no points" {0 bench points} {hand::starving_current {} 1.5}
    testlib::expect_error "short point" {not \{current frequency\}} {
        hand::starving_current {{1 0.7} {2}} 1.5
    }
    testlib::expect_error "zero current" {positive finite} {hand::starving_current {{0 0.7} {2 1.34}} 1.5}
    testlib::expect_error "garbled frequency" {positive finite} {
        hand::starving_current {{1 0.7} {2 1.34x}} 1.5
    }
    testlib::expect_error "zero frequency" {positive finite} {hand::starving_current {{1 0} {2 1.34}} 1.5}
    testlib::expect_error "falling current" {does not increase} {
        hand::starving_current {{4 2.57} {2 1.34} {1 0.7}} 1.5
    }
    testlib::expect_error "equal current" {does not increase} {
        hand::starving_current {{1 0.7} {2 1.34} {2 1.4}} 1.5
    }
    testlib::expect_error "falling frequency" {does not rise} {
        hand::starving_current {{1 0.7} {2 1.34} {4 1.33}} 1.5
    }
    testlib::expect_error "flat frequency" {does not rise} {
        hand::starving_current {{1 0.7} {2 1.34} {4 1.34}} 1.5
    }
}

testlib::test "hand reference current at 27 C from the starving current" {
    testlib::expect_near "no tilt, nominal" [hand::reference_current 2.25 -40 1.0 0] 2.25 1e-12
    testlib::expect_near "high resistor" [hand::reference_current 2.25 -40 [expr {2000.0 / 2300}] 0] \
        [expr {2.25 * 1.15}] 1e-12
    # a negative tilt gives more current below 27 C, so less is needed at 27 C
    testlib::expect_near "tilt at -40 C" [hand::reference_current 2.0 -40 0.8 -5e-4] \
        [expr {2.0 / (0.8 * (1 + 5e-4 * 67))}] 1e-12
    testlib::expect_near "tilt at 125 C" [hand::reference_current 2.0 125 0.8 -5e-4] \
        [expr {2.0 / (0.8 * (1 - 5e-4 * 98))}] 1e-12
    testlib::expect_near "tilt at 27 C" [hand::reference_current 2.0 27 0.8 -6.5e-4] 2.5 1e-12
    testlib::expect_near "positive tilt" [hand::reference_current 2.0 -40 1.0 1.5e-4] \
        [expr {2.0 / (1 - 1.5e-4 * 67)}] 1e-12
    testlib::expect_error "zero current" {positive finite} {hand::reference_current 0 -40 1 0}
    testlib::expect_error "garbled current" {positive finite} {hand::reference_current 2uA -40 1 0}
    testlib::expect_error "zero factor" {positive finite} {hand::reference_current 2 -40 0 0}
    testlib::expect_error "missing factor" {positive finite} {hand::reference_current 2 -40 {} 0}
    testlib::expect_error "garbled temperature" {not a temperature} {hand::reference_current 2 cold 1 0}
    testlib::expect_error "below 0 K" {not a temperature} {hand::reference_current 2 -273.16 1 0}
    testlib::expect_error "garbled tilt" {finite number} {hand::reference_current 2 -40 1 -5e-4/K}
    testlib::expect_error "missing tilt" {finite number} {hand::reference_current 2 -40 1 {}}
    # 1 + a (T - 27) just above and just at 0
    testlib::expect_near "last current" [hand::reference_current 1e-3 125 1 [expr {-0.999 / 98}]] 1.0 1e-9
    testlib::expect_error "no current left" {leaves no current} {
        hand::reference_current 2 125 1 [expr {-1.0001 / 98}]
    }
}

# ------------------------------------------------------------------------------
# Sheet resistance from the kit's parameter files
# ------------------------------------------------------------------------------

testlib::test "hand sheet resistance from a parameter file" {
    set dir [file join $root tests cases ring_floor]
    testlib::expect_near "xhigh" [hand::sheet_resistance [file join $dir res_good.spice]] 2300.0 1e-9
    testlib::expect_near "high" \
        [hand::sheet_resistance [file join $dir res_good.spice] sky130_fd_pr__res_high_po] 370.0 1e-9
    testlib::expect_error "not in the file" {0 values of sw_sky130_fd_pr__res_xhigh_po_rs} {
        hand::sheet_resistance [file join $dir res_none.spice]
    }
    testlib::expect_error "garbled" {garbled value} {hand::sheet_resistance [file join $dir res_garbled.spice]}
    testlib::expect_error "twice" {2 values} {hand::sheet_resistance [file join $dir res_twice.spice]}
    testlib::expect_error "negative" {positive finite} {hand::sheet_resistance [file join $dir res_negative.spice]}
    testlib::expect_error "no file" {cannot read} {hand::sheet_resistance [file join $dir res_missing.spice]}

    # nominal 2000, high 2500 ohm/sq; no low file
    set kit [file join $dir kit]
    testlib::expect_near "factor" [hand::resistor_factor $kit high] 0.8 1e-12
    testlib::expect_near "nominal" [hand::resistor_factor $kit nom] 1.0 1e-12
    testlib::expect_error "no low file" {cannot read} {hand::resistor_factor $kit low}
    testlib::expect_error "corner" {not nom, low or high} {hand::resistor_factor $kit ss}
}

testlib::test "hand resistor factor of res_xhigh_po from the kit" {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join $pdk sky130A libs.tech combined continuous]
    testlib::expect_near "nominal" [hand::sheet_resistance [file join $dir parameters_res_nom.spice]] 2000.0 1e-9
    testlib::expect_near "high" [hand::sheet_resistance [file join $dir parameters_res_high.spice]] 2300.0 1e-9
    testlib::expect_near "low" [hand::sheet_resistance [file join $dir parameters_res_low.spice]] 1700.0 1e-9
    testlib::expect_near "ss factor" [hand::resistor_factor $dir high] [expr {1 / 1.15}] 1e-12
    testlib::expect_near "ff factor" [hand::resistor_factor $dir low] [expr {1 / 0.85}] 1e-12
    testlib::expect_error "other kit" {cannot read} {
        hand::resistor_factor [file join $pdk nokit libs.tech combined continuous] high
    }
}
