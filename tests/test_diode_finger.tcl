# ==============================================================================
# test_diode_finger.tcl : diode finger bench decks and arithmetic
# ==============================================================================

source [file join $root benches diode_finger.tcl]

# ------------------------------------------------------------------------------
# Bias forms
# ------------------------------------------------------------------------------

testlib::test "diode finger bench draws the PMOS diode in both forms" {
    set drawn [join [diodefinger::supplies drawn] \n]
    set merged [join [diodefinger::supplies merged] \n]
    testlib::expect "drawn" \
        [regexp {\nXMB3 vbp vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=2.0 m=2\n} $drawn] 1
    testlib::expect "merged" \
        [regexp {\nXMB3 vbp vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=2.0 m=1\n} $merged] 1
    testlib::expect "one diode each" [regexp -all {\nXMB3 } $merged] 1
    testlib::expect "nmos unchanged" [regexp {\nXMB1 vbn vbn 0 +0 +\S+ w=1.0 l=2.0 m=1\n} $merged] 1
    testlib::expect_error "form" {neither drawn nor merged} {diodefinger::supplies nokit}
}

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

testlib::test "diode finger bench reads its log" {
    set log "raw drawn icopy -2.05e-06\nraw drawn vbp 2.045\nraw drawn ta 1.0e-6\nraw drawn tb 2.2e-6\nraw merged ta 9"
    lassign [diodefinger::figures $log drawn] f r v
    testlib::expect_near "f" $f [expr {2 / 1.2e-6 / 1e6}] 1e-9
    testlib::expect_near "ratio" $r 1.025 1e-9
    testlib::expect_near "vbp" $v 2.045 1e-12
    set stalled "raw drawn icopy -2e-06\nraw drawn vbp 2\nraw drawn ta -1\nraw drawn tb -1"
    testlib::expect "stalled" [lindex [diodefinger::figures $stalled drawn] 0] 0.0
    testlib::expect_error "missing" {no tb for the drawn diode} {
        diodefinger::figures "raw drawn icopy -2e-06\nraw drawn vbp 2\nraw drawn ta 1e-6" drawn
    }
    testlib::expect_error "other form only" {no icopy for the merged diode} {diodefinger::figures $log merged}
    testlib::expect_error "garbled" {garbled line} {
        diodefinger::figures "raw drawn icopy x\nraw drawn vbp 2\nraw drawn ta 1\nraw drawn tb 2" drawn
    }
}

# ------------------------------------------------------------------------------
# Hand ratio and agreement
# ------------------------------------------------------------------------------

testlib::test "diode finger hand ratio follows the PMOS share of the period" {
    testlib::expect_near "same diode" [diodefinger::hand_ratio 1.0 1.0] 1.0 1e-12
    testlib::expect_near "stronger copy" [diodefinger::hand_ratio 1.35 1.0] [expr {2.0 / (1 + 1 / 1.35)}] 1e-12
    testlib::expect "weaker copy is slower" [expr {[diodefinger::hand_ratio 1.0 1.35] < 1}] 1
    testlib::expect_error "zero" {must be positive} {diodefinger::hand_ratio 0 1}
    testlib::expect_error "garbled" {must be positive} {diodefinger::hand_ratio 1 x}
}

testlib::test "diode finger agreement holds the excess within a factor of 1.5" {
    # hand excess 0.10: just inside and just past the factor on both sides
    testlib::expect "equal"        [diodefinger::agrees 1.10 1.10] 1
    testlib::expect "1.49 times"   [diodefinger::agrees 1.149 1.10] 1
    testlib::expect "1.51 times"   [diodefinger::agrees 1.151 1.10] 0
    testlib::expect "1/1.49"       [diodefinger::agrees [expr {1 + 0.1 / 1.49}] 1.10] 1
    testlib::expect "1/1.51"       [diodefinger::agrees [expr {1 + 0.1 / 1.51}] 1.10] 0
    testlib::expect "twice"        [diodefinger::agrees 1.20 1.10] 0
    testlib::expect "half"         [diodefinger::agrees 1.05 1.10] 0
    testlib::expect "sense swapped" [diodefinger::agrees 0.90 1.10] 0
    testlib::expect "both slower"  [diodefinger::agrees 0.91 0.90] 1
    testlib::expect "no effect"    [diodefinger::agrees 1.0 1.10] 0
    testlib::expect_error "garbled" {must be positive} {diodefinger::agrees x 1.1}
    testlib::expect_error "zero" {must be positive} {diodefinger::agrees 1.1 0}
}

testlib::test "diode finger bench reads its options and refuses bad ones" {
    set saved [list $diodefinger::corner $diodefinger::temp $diodefinger::ua]
    set netlist [diodefinger::options {-netlist /x/ring.spice -corner sf -temp -40 -ua 1}]
    testlib::expect "netlist" $netlist /x/ring.spice
    testlib::expect "point" [list $diodefinger::corner $diodefinger::temp $diodefinger::ua] {sf -40 1}
    lassign $saved diodefinger::corner diodefinger::temp diodefinger::ua
    testlib::expect_error "corner" {unknown corner} {diodefinger::options {-corner nokit}}
    testlib::expect_error "temp" {not a temperature} {diodefinger::options {-temp hot}}
    testlib::expect_error "current" {positive number} {diodefinger::options {-ua 0}}
    testlib::expect_error "option" {unknown option} {diodefinger::options {-nokit 1}}
    testlib::expect_error "pairs" {in pairs} {diodefinger::options {-corner}}
    lassign $saved diodefinger::corner diodefinger::temp diodefinger::ua
}
