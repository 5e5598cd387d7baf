# ==============================================================================
# test_area.tcl : running area total
# ==============================================================================

source [file join $root hand area.tcl]

# one part whose total lands just either side of the threshold
proc area_case {each} {
    return [area::total {} [list part 1 $each {case}]]
}

testlib::test "area total: just under and just over the threshold" {
    # 14,399.2 x 1.25 = 17,999 and 14,400.8 x 1.25 = 18,001
    set under [area_case 14399.2]
    testlib::expect_near "under total" [dict get $under total] 17999.0 1e-6
    testlib::expect "under" [dict get $under over] 0
    set over [area_case 14400.8]
    testlib::expect_near "over total" [dict get $over total] 18001.0 1e-6
    testlib::expect "over" [dict get $over over] 1
}

testlib::test "area total: a measured figure replaces the estimate" {
    set parts {a 2 100 est b 1 50 est}
    set result [area::total {a 120.0} $parts]
    testlib::expect_near "parts" [dict get $result parts] 290.0 1e-9
    testlib::expect "source" [lindex [dict get $result rows] 0 4] measured
    set result [area::total {b 80.0} [list b 1 50 est a 2 100 est]]
    testlib::expect_near "parts reversed" [dict get $result parts] 280.0 1e-9
}

testlib::test "area total: a garbled part fails" {
    testlib::expect_error "count" {not a whole number} {area::total {} {a x 100 est}}
    testlib::expect_error "estimate" {not a positive number} {area::total {} {a 1 -5 est}}
}

testlib::test "area report: reads cell areas and refuses bad files" {
    set measured [area::measured [file join $root tests cases area_report_good.json]]
    testlib::expect_near "dcell" [dict get $measured ltg_dcell] 255.2 1e-9
    testlib::expect "wiring skipped" [dict exists $measured ltg_dcell.wiring_fF] 0
    testlib::expect_error "missing" {no sign-off report} {
        area::measured [file join $root tests cases no_such_report.json]
    }
    testlib::expect_error "no figures" {no figures} {
        area::measured [file join $root tests cases area_report_nofigures.json]
    }
    testlib::expect_error "negative" {not a positive number} {
        area::measured [file join $root tests cases area_report_garbled.json]
    }
}
