# ==============================================================================
# test_ring_tolerance.tcl : ring bench figures against the tolerance
# ==============================================================================

source [file join $root benches ring_tolerance.tcl]

# bench output with every row figure, one of them changed
proc ringtol_case {{name ""} {value ""}} {
    set lines {}
    foreach figure [concat [dict keys $ringtol::rows] bench_s] {
        set v 1
        if {$figure eq $name} {
            set v $value
        }
        lappend lines "$figure = $v"
    }
    return [join $lines \n]
}

testlib::test "ring tolerance: a missing figure fails" {
    set text [string map {"phase_2ua = 1" ""} [ringtol_case]]
    testlib::expect_error "missing" {no phase_2ua} {ringtol::figures $text}
    testlib::expect_error "no time" {no bench_s} {ringtol::figures [string map {"bench_s = 1" ""} [ringtol_case]]}
}

testlib::test "ring tolerance: frequencies change relatively, the others absolutely" {
    set reference [ringtol::figures [ringtol_case f_2ua_mhz 2.0]]
    set values [ringtol::figures [ringtol_case f_2ua_mhz 2.02]]
    testlib::expect_near "frequency up" [lindex [dict get [ringtol::compare $values $reference] f_2ua_mhz] 1] 0.01 1e-12
    testlib::expect_near "frequency down" [lindex [dict get [ringtol::compare $reference $values] f_2ua_mhz] 1] -0.0099 1e-4
    set reference [ringtol::figures [ringtol_case phase_4ua 0.10]]
    set values [ringtol::figures [ringtol_case phase_4ua 0.12]]
    testlib::expect_near "phase" [lindex [dict get [ringtol::compare $values $reference] phase_4ua] 1] 0.02 1e-12
}

testlib::test "ring tolerance: the margin turns negative just past a limit" {
    set reference [ringtol::figures [ringtol_case]]
    foreach {name value sign} {phase_4ua 0.2501 -1 phase_4ua 0.2499 1 release_ratio 0.4999 -1 \
                               release_ratio 1.5001 -1 release_ratio 1.4999 1 f_1ua_mhz 0.4999 -1} {
        set values [ringtol::figures [ringtol_case $name $value]]
        set margin [lindex [dict get [ringtol::compare $values $reference] $name] 2]
        if {($margin < 0 ? -1 : 1) != $sign} {
            error "$name at $value: margin $margin has the wrong sign"
        }
    }
}

testlib::test "ring tolerance: an unknown option fails" {
    testlib::expect_error "option" {unknown option '-nokit'} {ringtol::main {-nokit 1}}
}
