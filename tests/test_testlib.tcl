# ==============================================================================
# test_testlib.tcl : the miss list reader of the harness
# ==============================================================================

testlib::test "miss list: names are cut at the first ' : '" {
    set listed [testlib::misses [file join $root tests cases misses_good.txt]]
    testlib::expect "count" [dict size $listed] 2
    testlib::expect "first" [dict exists $listed "first test"] 1
    testlib::expect "colon in name" [dict exists $listed "second: test"] 1
}

testlib::test "miss list: a line without a reason fails" {
    testlib::expect_error "garbled" {no ' : '} {
        testlib::misses [file join $root tests cases misses_garbled.txt]
    }
}

testlib::test "miss list: a missing file lists nothing" {
    testlib::expect "missing" [dict size [testlib::misses [file join $root tests cases no_such_file.txt]]] 0
}
