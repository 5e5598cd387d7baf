# ==============================================================================
# test_makefile.tcl : make targets that must only print in a dry run
# ==============================================================================

testlib::test "make: a dry run of make test runs nothing" {
    set status [catch {exec make -n -C $root test 2>@1} output]
    testlib::expect "status" $status 0
    foreach printed {{signoff run signoff/lovtherm.toml} {lib/check_layout_run.tcl} {hand/leakage.tcl}} {
        if {[string first $printed $output] < 0} {
            error "the dry run does not print '$printed'"
        }
    }
    foreach ran {{^SIGNOFF } {^check-layout: } {^leakage: } {passed, [0-9]+ failed$}} {
        if {[regexp -line -- $ran $output]} {
            error "the dry run ran a check: a line matches '$ran'"
        }
    }
}
