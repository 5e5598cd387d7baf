# ==============================================================================
# test_vdd_well_probe.tcl : sense of the VDD-well probe
# ==============================================================================

source [file join $root benches vdd_well_probe.tcl]

# A single MOS on the square law gives the sense: reverse body bias raises
# |Vth| and must cut the drive, by more than a factor of two at 1.98 V.
testlib::test "vdd well probe: VDDA well cuts PMOS drive" {
    lassign [vdd_well_probe tt -40 1.62 3.6 [file join $root build test vdd_well]] own vdda
    if {!($own > 5.0 && $own < 100.0)} {
        error "drive with the well at VDD out of range: $own uA"
    }
    if {!($vdda > 0.0 && $vdda < 0.5 * $own)} {
        error "drive with the well at VDDA not under half: $vdda uA against $own uA"
    }
}

testlib::test "vdd well probe: equal wells give equal drive" {
    lassign [vdd_well_probe tt 27 1.8 1.8 [file join $root build test vdd_well_eq]] own vdda
    testlib::expect_near "equal bias" $vdda $own 1e-3
}

testlib::test "vdd well probe: a wrong corner fails" {
    testlib::expect_error "nokit" {unknown corner} {
        vdd_well_probe nokit 27 1.8 3.3 [file join $root build test vdd_well_bad]
    }
}
