# ==============================================================================
# test_spice.tcl : model header and value reader
# ==============================================================================

source [file join $root lib spice.tcl]

testlib::test "spice header names the corner files" {
    set text [spice::corner_header ss]
    testlib::expect "fet file" [regexp {parameters_fet_ss\.spice} $text] 1
    testlib::expect "res file" [regexp {parameters_res_high\.spice} $text] 1
    testlib::expect "rescap"   [regexp {res_high__cap_high\.spice} $text] 1
}

testlib::test "spice header refuses a wrong corner" {
    testlib::expect_error "nokit corner" {unknown corner} {spice::corner_header nokit}
    testlib::expect_error "nokit process" {unknown process} {spice::header nokit}
}

testlib::test "spice value reader takes numbers and skips text" {
    set values [spice::values "f_mhz = 7.25\nnoise line\ni_ua = -1.5e-1\nbad = x12"]
    testlib::expect "f" [dict get $values f_mhz] 7.25
    testlib::expect "i" [dict get $values i_ua] -1.5e-1
    testlib::expect "garbled" [dict exists $values bad] 0
}
