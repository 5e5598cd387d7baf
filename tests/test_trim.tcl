# ==============================================================================
# test_trim.tcl : two-point trim, tilt fit and log-log helpers
# ==============================================================================

source [file join $root hand trim.tcl]

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

testlib::test "trim sensing current is I0 at 300 K" {
    testlib::expect_near "300 K" [trim::sense_current 2e-6 26.85] 2e-6 1e-15
    testlib::expect_near "-40 C" [trim::sense_current 2e-6 -40] [expr {2e-6 * 233.15 / 300}] 1e-15
}

testlib::test "trim sensing current refuses bad input" {
    testlib::expect_error "negative" {must be positive} {trim::sense_current -1e-6 27}
    testlib::expect_error "zero"     {must be positive} {trim::sense_current 0 27}
    testlib::expect_error "garbled"  {not a finite number} {trim::sense_current 2uA 27}
    testlib::expect_error "cold"     {below absolute zero} {trim::sense_current 1e-6 -273.16}
    testlib::expect_error "missing"  {no temperature} {trim::sense_current 1e-6 {}}
}

testlib::test "trim reference current follows the tilt" {
    testlib::expect_near "tilt" [trim::ref_current 2e-6 1e-3 126.85] 2.2e-6 1e-15
    testlib::expect_near "flat" [trim::ref_current 2e-6 0 -40] 2e-6 1e-15
    testlib::expect_error "negative current" {gives a reference current} {
        trim::ref_current 2e-6 0.02 -40
    }
}

# The model card's coefficients, worked out: R(-40) / R(25) = 1 + 2.47e-3 * 65
# + 2.7e-6 * 65^2 = 1.1719575, R(27) / R(25) = 1 - 2.47e-3 * 2 + 2.7e-6 * 4
# = 0.9950708, R(125) / R(25) = 1 - 0.247 + 0.027 = 0.78.
testlib::test "trim resistor ratio and silicon sensing current" {
    testlib::expect_near "R(-40)" [trim::res_ratio -40] [expr {1.1719575 / 0.9950708}] 1e-9
    testlib::expect_near "R(125)" [trim::res_ratio 125] [expr {0.78 / 0.9950708}] 1e-9
    testlib::expect_near "R(27)" [trim::res_ratio 27] 1.0 1e-12
    testlib::expect_near "I(-40)" [trim::sense_current_si 2e-6 -40] \
        [expr {2e-6 * 233.15 / 300 * 0.9950708 / 1.1719575}] 1e-15
    testlib::expect_near "I(125)" [trim::sense_current_si 2e-6 125] \
        [expr {2e-6 * 398.15 / 300 * 0.9950708 / 0.78}] 1e-15
    # the silicon span is about 0.66 to 1.69 of the 27 C value (plan Section 4.4)
    set span [expr {[trim::sense_current_si 1.0 125] / [trim::sense_current_si 1.0 -40]}]
    testlib::expect_near "span" $span [expr {1.693 / 0.660}] 0.01
    testlib::expect_near "plain coefficients" [trim::res_ratio 125 -1e-3 0] [expr {0.9 / 0.998}] 1e-9
}

testlib::test "trim resistor ratio refuses bad input" {
    testlib::expect_error "garbled temperature" {not a finite number} {trim::res_ratio 27C}
    testlib::expect_error "garbled coefficient" {not a finite number} {trim::res_ratio 27 x 0}
    testlib::expect_error "no resistance" {no positive resistance} {trim::res_ratio 125 -1.1e-2 0}
}

# ------------------------------------------------------------------------------
# Exponent and interpolation
# ------------------------------------------------------------------------------

testlib::test "trim exponent of a power law" {
    set currents {1e-6 1.5e-6 2e-6 2.7e-6}
    set freqs [lmap i $currents {expr {3e12 * pow($i, 1.1)}}]
    testlib::expect_near "1.1" [trim::exponent $currents $freqs] 1.1 1e-9
    testlib::expect_near "two points" [trim::exponent {1e-6 2e-6} {1e6 2e6}] 1.0 1e-9
}

testlib::test "trim exponent refuses bad input" {
    testlib::expect_error "one point" {at least two} {trim::exponent {1e-6} {1e6}}
    testlib::expect_error "equal"     {all equal} {trim::exponent {1e-6 1e-6} {1e6 2e6}}
    testlib::expect_error "zero f"    {must be positive} {trim::exponent {1e-6 2e-6} {1e6 0}}
    testlib::expect_error "length"    {differ in length} {trim::exponent {1e-6 2e-6} {1e6}}
    testlib::expect_error "garbled"   {not a finite number} {trim::exponent {1e-6 x} {1e6 2e6}}
}

testlib::test "trim interpolation is exact for a log-log parabola" {
    set currents {1.5e-6 1.8e-6 2e-6 2.4e-6 2.7e-6}
    set freqs [lmap i $currents {
        set x [expr {log($i / 2e-6)}]
        expr {8e6 * exp(1.02 * $x + 0.3 * $x * $x)}
    }]
    set x [expr {log(2.03e-6 / 2e-6)}]
    testlib::expect_near "2.03 uA" [trim::interp $currents $freqs 2.03e-6] \
        [expr {8e6 * exp(1.02 * $x + 0.3 * $x * $x)}] 1e-3
    testlib::expect_near "grid end" [trim::interp $currents $freqs 2.7e-6] [lindex $freqs end] 1e-3
}

testlib::test "trim interpolation stays inside its grid" {
    set currents {1.8e-6 2e-6 2.4e-6}
    set freqs {7e6 8e6 9.5e6}
    testlib::expect_error "just above" {outside the grid} {trim::interp $currents $freqs 2.40001e-6}
    testlib::expect_error "just below" {outside the grid} {trim::interp $currents $freqs 1.79999e-6}
    testlib::expect_error "two points" {at least three} {trim::interp {1e-6 2e-6} {1e6 2e6} 1.5e-6}
    testlib::expect_error "twice"      {appears twice} {trim::interp {1e-6 2e-6 2e-6} {1e6 2e6 2e6} 1.5e-6}
}

# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------

set temps {-40 0 27 50 100 125}

testlib::test "trim residual of a linear ratio is zero" {
    set ratios [lmap t $temps {expr {0.8 + 0.003 * $t}}]
    set r [trim::residual $temps $ratios]
    testlib::expect_near "err" [dict get $r err] 0.0 1e-9
}

testlib::test "trim residual picks the largest error, both orders" {
    # slope 0.003 per C, so 0.0015 of D is 0.5 C
    set base [lmap t $temps {expr {0.8 + 0.003 * $t}}]
    set a [lreplace $base 0 0 [expr {[lindex $base 0] + 0.0015}]]
    set a [lreplace $a 5 5 [expr {[lindex $a 5] - 0.0021}]]
    set r [trim::residual $temps $a]
    testlib::expect_near "err 125" [dict get $r err] 0.7 1e-9
    testlib::expect "at 125" [dict get $r at] 125
    testlib::expect_near "signed" [dict get $r signed] -0.7 1e-9

    set b [lreplace $base 0 0 [expr {[lindex $base 0] + 0.0021}]]
    set b [lreplace $b 5 5 [expr {[lindex $b 5] - 0.0015}]]
    set r [trim::residual $temps $b]
    testlib::expect_near "err -40" [dict get $r err] 0.7 1e-9
    testlib::expect "at -40" [dict get $r at] -40
}

testlib::test "trim residual refuses bad input" {
    set ratios [lmap t $temps {expr {0.8 + 0.003 * $t}}]
    testlib::expect_error "no 100 C" {no ratio at the trim points} {
        trim::residual {-40 0 27 50 125} [lrange $ratios 0 4]
    }
    testlib::expect_error "flat" {equal ratios} {trim::residual {0 100} {0.9 0.9}}
    testlib::expect_error "garbled" {not a finite number} {
        trim::residual $temps [lreplace $ratios 2 2 nan]
    }
    testlib::expect_error "length" {differ in length} {trim::residual $temps [lrange $ratios 0 4]}
    testlib::expect_error "empty" {no temperature} {trim::residual {} {}}
}

# ------------------------------------------------------------------------------
# Tilt
# ------------------------------------------------------------------------------

# Sensing ring with a drift 1 + a0 (T - 300 K) and a linear reference ring:
# the reference tilted by a0 makes D exactly T / 300 K.
proc tilt_case {a0} {
    set temps {-40 0 27 50 100 125}
    set fs {}
    set grids {}
    foreach t $temps {
        set drift [expr {1 + $a0 * ($t + 273.15 - 300)}]
        lappend fs [expr {4e12 * [trim::sense_current 2e-6 $t] * $drift}]
        set currents {1.8e-6 2e-6 2.4e-6}
        lappend grids [list $currents [lmap i $currents {expr {4e12 * $i}}]]
    }
    return [list $temps $fs $grids]
}

# A ring with f exactly proportional to I leaves no residual with the
# silicon sensing current when the reference is divided by the same
# resistor ratio, and a residual when it is not.
testlib::test "trim residual with the resistor ratio on both currents" {
    set temps {-40 0 27 50 100 125}
    set fs {}
    set grids {}
    set rr {}
    foreach t $temps {
        lappend fs [expr {4e12 * [trim::sense_current_si 2e-6 $t]}]
        set currents {1.2e-6 2e-6 3.6e-6}
        lappend grids [list $currents [lmap i $currents {expr {4e12 * $i}}]]
        lappend rr [trim::res_ratio $t]
    }
    set r [trim::tilt_residual $temps $fs $grids 2e-6 0.0 $rr]
    testlib::expect_near "both divided" [dict get $r err] 0.0 1e-6
    set plain [trim::tilt_residual $temps $fs $grids 2e-6 0.0]
    if {[dict get $plain err] < 1.0} {
        error "the resistor's curvature left [dict get $plain err] C with a plain reference, more expected"
    }
    set a [trim::common_tilt [list [list $temps $fs $grids $rr]] 2e-6]
    testlib::expect_near "fitted tilt" $a 0.0 1e-6
    testlib::expect_error "short ratio list" {differ in length} {
        trim::tilt_residual $temps $fs $grids 2e-6 0.0 [lrange $rr 0 4]
    }
    testlib::expect_error "garbled ratio" {not a finite number} {
        trim::tilt_residual $temps $fs $grids 2e-6 0.0 [lreplace $rr 2 2 x]
    }
}

testlib::test "trim tilt fit recovers the drift" {
    foreach a0 {1.5e-4 -3e-4} {
        lassign [tilt_case $a0] temps fs grids
        set a [trim::fit_tilt $temps $fs $grids 2e-6]
        testlib::expect_near "tilt $a0" $a $a0 2e-7
        set r [trim::tilt_residual $temps $fs $grids 2e-6 $a]
        testlib::expect_near "residual $a0" [dict get $r err] 0.0 0.01
        set r0 [trim::tilt_residual $temps $fs $grids 2e-6 0.0]
        if {[dict get $r0 err] < 0.1} {
            error "untilted residual [dict get $r0 err] C is too small to test the fit"
        }
    }
}

testlib::test "trim tilt fit refuses bad input" {
    lassign [tilt_case 1.5e-4] temps fs grids
    testlib::expect_error "empty range" {is empty} {trim::fit_tilt $temps $fs $grids 2e-6 1e-3 1e-3}
    testlib::expect_error "garbled grid" {not \{currents freqs\}} {
        trim::tilt_residual $temps $fs [lreplace $grids 1 1 {1e-6}] 2e-6 0
    }
    testlib::expect_error "short" {differ in length} {
        trim::tilt_residual $temps [lrange $fs 0 4] $grids 2e-6 0
    }
}

# ------------------------------------------------------------------------------
# Common tilt and sweep gate
# ------------------------------------------------------------------------------

testlib::test "trim common tilt balances two corners, both orders" {
    set low  [tilt_case 1e-4]
    set high [tilt_case 3e-4]
    set a [trim::common_tilt [list $low $high] 2e-6]
    testlib::expect_near "between" $a 2e-4 2e-5
    lassign [trim::worst_residual [list $low $high] 2e-6 $a] e1 i1
    lassign [trim::worst_residual [list $high $low] 2e-6 $a] e2 i2
    testlib::expect_near "same worst" $e1 $e2 1e-9

    # away from the balance point the worst corner is the far one, in either order
    lassign [trim::worst_residual [list $low $high] 2e-6 1e-4] - index
    testlib::expect "far corner first order" $index 1
    lassign [trim::worst_residual [list $high $low] 2e-6 1e-4] - index
    testlib::expect "far corner second order" $index 0
}

testlib::test "trim sweep gate: just inside and just past the limit" {
    set sets [list [tilt_case 1e-4] [tilt_case 3e-4]]
    lassign [trim::gate {ss fs} $sets 2e-6 10.0] pass tilt worst corner
    testlib::expect "loose limit" $pass 1
    if {$worst < 0.05} {
        error "worst residual $worst C is too small to test the gate"
    }
    lassign [trim::gate {ss fs} $sets 2e-6 [expr {$worst * 1.001}]] pass
    testlib::expect "just inside" $pass 1
    lassign [trim::gate {ss fs} $sets 2e-6 [expr {$worst * 0.999}]] pass
    testlib::expect "just past" $pass 0
}

testlib::test "trim sweep gate refuses missing or garbled corners" {
    set sets [list [tilt_case 1e-4] [tilt_case 3e-4]]
    testlib::expect_error "names" {differ in length} {trim::gate {ss} $sets 2e-6 0.3}
    testlib::expect_error "none" {no corner data} {trim::gate {} {} 2e-6 0.3}
    testlib::expect_error "garbled" {not \{temps fsense grids \?rratios\?\}} {
        trim::worst_residual [list [lrange [tilt_case 1e-4] 0 1]] 2e-6 0
    }
    testlib::expect_error "limit" {not a finite number} {trim::gate {ss fs} $sets 2e-6 x}
}

testlib::test "trim sweep gate judges a given tilt" {
    set sets [list [tilt_case 1e-4] [tilt_case 3e-4]]
    lassign [trim::gate {ss fs} $sets 2e-6 10.0] - common cworst
    lassign [trim::gate {ss fs} $sets 2e-6 10.0 1e-4] pass tilt worst corner
    testlib::expect "tilt kept" $tilt 1e-4
    testlib::expect "far corner" $corner fs
    if {!($worst > $cworst)} {
        error "a tilt off the balance point gave $worst C, not more than $cworst C"
    }
    lassign [trim::gate {ss fs} $sets 2e-6 [expr {$worst * 0.999}] 1e-4] pass
    testlib::expect "just past" $pass 0
    testlib::expect_error "garbled tilt" {not a finite number} {trim::gate {ss fs} $sets 2e-6 0.3 x}
}

