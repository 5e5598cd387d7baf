# ==============================================================================
# test_placement.tcl : library cell beside kit standard cells
# ==============================================================================

source [file join $root lib placement.tcl]

namespace eval placement_test {
    variable cases [file join $::root tests cases placement]
    variable work  [file join $::root build placement tests]
}

proc placement_test::text {name} {
    variable cases
    return [placement::text_of [file join $cases $name] case]
}

# the good result with one line replaced, dropped or added
proc placement_test::edited {pattern replacement} {
    set lines {}
    foreach line [split [text result_left.txt] \n] {
        if {[regexp -- $pattern $line]} {
            if {$replacement ne "-"} {
                lappend lines $replacement
            }
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# a result of two phases with given DRC counts and joins, for the verdicts
proc placement_test::result {count_a count_b {joins_a {}} {joins_b {}}} {
    set phases {}
    foreach {phase count joins} [list a $count_a $joins_a b $count_b $joins_b] {
        set drc {}
        if {$count} {
            set drc [list "Spacing of HV nwell to LV nwell < 2.0um (nwell.8)" $count]
        }
        dict set phases $phase [dict create kit 6 drc $drc total $count ext x joins $joins]
    }
    return [dict create phases $phases]
}

# ------------------------------------------------------------------------------
# Magic's result file
# ------------------------------------------------------------------------------

testlib::test "placement result: reads both phases of a run" {
    set result [placement::parse_result [placement_test::text result_left.txt]]
    testlib::expect "side" [dict get $result side] left
    testlib::expect "gap" [dict get $result gap] 1.100
    testlib::expect "phase a" [dict get $result phases a total] 8
    testlib::expect "phase b" [dict get $result phases b total] 3
    testlib::expect "where" [dict get $result phases a where \
        "Spacing of HV nwell to LV nwell < 2.0um (nwell.8)"] {-1 2.065 1.09 8.35}
}

testlib::test "placement result: garbled, cut short or failed runs fail" {
    testlib::expect_error "count" {unparsed line} {
        placement::parse_result [placement_test::edited {drc a 8} \
            "placement: drc a eight -1 2.065 1.09 8.35 Spacing (nwell.8)"]
    }
    testlib::expect_error "unknown key" {unparsed line} {
        placement::parse_result [placement_test::edited {drc_total b} "placement: drcs b 3"]
    }
    testlib::expect_error "kit sizes" {unparsed line} {
        placement::parse_result [placement_test::edited {kit tap} "placement: kit tap 0.46 inv 1.38"]
    }
    testlib::expect_error "stray line" {unparsed line} {
        placement::parse_result [placement_test::edited {kit tap} "Segmentation fault"]
    }
    testlib::expect_error "no done" {ends before done} {
        placement::parse_result [placement_test::edited {: done} -]
    }
    testlib::expect_error "Magic error" {Magic reported: no kit cell} {
        placement::parse_result [placement_test::edited {: done} \
            "placement: error no kit cell nokit__inv_1"]
    }
    testlib::expect_error "sum" {lists 8 DRC errors, total says 9} {
        placement::parse_result [placement_test::edited {drc_total a} "placement: drc_total a 9"]
    }
    testlib::expect_error "one phase" {phase b has no drc_total|phases a and b} {
        placement::parse_result [placement_test::edited {drc_total b|ext b} -]
    }
    testlib::expect_error "empty" {ends before done} {
        placement::parse_result ""
    }
}

# ------------------------------------------------------------------------------
# Joined nets
# ------------------------------------------------------------------------------

testlib::test "placement joins: rails that touch join VSS with the kit" {
    set joins [placement::ext_joins [placement_test::text joined_bottom.ext.txt] 38]
    testlib::expect "groups" [llength $joins] 1
    lassign [lindex $joins 0] lib kit
    testlib::expect "library nets" $lib lib/VSS
    testlib::expect "VPWR joined" [expr {"kit_1/VPWR" in $kit}] 1
}

testlib::test "placement joins: a join through a node of the top cell" {
    set joins [placement::ext_joins [placement_test::text chain.ext.txt] 2]
    testlib::expect "joins" $joins {{lib/VDDA {kit_1/VPWR kit_2/VPWR}}}
}

testlib::test "placement joins: the isolated substrate joins nothing" {
    testlib::expect "joins" [placement::ext_joins [placement_test::text isolated.ext.txt] 2] {}
}

testlib::test "placement joins: a garbled or incomplete extraction fails" {
    testlib::expect_error "merge" {unparsed merge line} {
        placement::ext_joins [placement_test::text merge_garbled.ext.txt] 2
    }
    testlib::expect_error "no library" {no library instance} {
        placement::ext_joins [placement_test::text no_lib.ext.txt] 2
    }
    testlib::expect_error "kit count" {holds 2 kit instances, the arrangement 3} {
        placement::ext_joins [placement_test::text isolated.ext.txt] 3
    }
    testlib::expect_error "empty" {no library instance} {
        placement::ext_joins "" 2
    }
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

testlib::test "placement verdict: an error in either phase is not clean" {
    testlib::expect "clean" [dict get [placement::judge [placement_test::result 0 0]] clean] 1
    foreach {a b} {4 0 0 4 3 5} {
        set verdict [placement::judge [placement_test::result $a $b]]
        testlib::expect "clean $a $b" [dict get $verdict clean] 0
        testlib::expect "errors $a $b" [dict get $verdict errors] [expr {$a + $b}]
        testlib::expect "hv_lv $a $b" [dict get $verdict hv_lv] [expr {$a + $b}]
        testlib::expect "rules $a $b" [dict get $verdict rules] nwell.8
    }
}

testlib::test "placement verdict: a join in either phase is not clean" {
    set join {{lib/VSS {kit_1/VPWR}}}
    foreach {a b} [list $join {} {} $join] {
        set verdict [placement::judge [placement_test::result 0 0 $a $b]]
        testlib::expect "clean" [dict get $verdict clean] 0
        testlib::expect "errors" [dict get $verdict errors] 0
        testlib::expect "reports join" [placement::reports $verdict join] 1
        testlib::expect "no hv_lv" [placement::reports $verdict hv_lv] 0
    }
}

testlib::test "placement verdict: what a closer case must report" {
    set verdict [placement::judge [placement_test::result 2 0]]
    testlib::expect "hv_lv" [placement::reports $verdict hv_lv] 1
    testlib::expect "rule" [placement::reports $verdict nwell.8] 1
    testlib::expect "other rule" [placement::reports $verdict met1.2] 0
    testlib::expect "join" [placement::reports $verdict join] 0
    testlib::expect "both" [placement::reports $verdict {hv_lv join}] 0
}

# ------------------------------------------------------------------------------
# Side table and outline
# ------------------------------------------------------------------------------

testlib::test "placement sides: reads a table and refuses bad ones" {
    set sides [placement::read_sides [file join $placement_test::cases sides_good.place]]
    testlib::expect "bottom" [dict get $sides bottom] {gap 0.38 expect {join met1.2}}
    testlib::expect "left" [dict get $sides left gap] 1.19
    foreach {name pattern} {
        sides_missing.place  {no right side}
        sides_garbled.place  {unparsed line 'left}
        sides_twice.place    {side top twice}
        no_such.place        {no side table}
    } {
        testlib::expect_error $name $pattern {
            placement::read_sides [file join $placement_test::cases $name]
        }
    }
}

testlib::test "placement outline: reads SIZE and refuses a bad LEF" {
    testlib::expect "ltg_dcell" [placement::outline \
        [file join $root cells ltg_dcell ltg_dcell.lef] ltg_dcell] {25.760 8.160}
    set c $placement_test::cases
    testlib::expect_error "no size" {no readable SIZE} {
        placement::outline [file join $c nosize.lef] ltg_dcell
    }
    testlib::expect_error "origin" {origin at 0.000 -0.500} {
        placement::outline [file join $c origin.lef] ltg_dcell
    }
    testlib::expect_error "other macro" {has no MACRO ltg_ring} {
        placement::outline [file join $c small.lef] ltg_ring
    }
    testlib::expect_error "missing" {no LEF} {
        placement::outline [file join $c no_such.lef] ltg_dcell
    }
}

# ------------------------------------------------------------------------------
# Least gap search
# ------------------------------------------------------------------------------

# clean at and above edge, and inside an island below it
proc placement_test::step {edge {island {}} gap} {
    if {$gap >= $edge - 1e-9} {
        return 1
    }
    if {[llength $island] && $gap >= [lindex $island 0] - 1e-9 &&
        $gap <= [lindex $island 1] + 1e-9} {
        return 1
    }
    return 0
}

testlib::test "placement search: least clean gap at the grid" {
    foreach edge {1.19 0.38 1.11 0.005} {
        testlib::expect "edge $edge" [placement::least_gap \
            [list placement_test::step $edge {}] 0.0 3.0 0.1 0.005] [format %.3f $edge]
    }
    testlib::expect "clean at zero" [placement::least_gap \
        [list placement_test::step 0.0 {}] 0.0 3.0 0.1 0.005] 0.000
}

testlib::test "placement search: a clean island under a dirty band is passed over" {
    testlib::expect "island" [placement::least_gap \
        [list placement_test::step 1.19 {0.2 0.3}] 0.0 3.0 0.1 0.005] 1.190
}

testlib::test "placement search: no clean gap or bad bounds fail" {
    testlib::expect_error "never clean" {not clean at the largest gap} {
        placement::least_gap [list placement_test::step 5.0 {}] 0.0 3.0 0.1 0.005
    }
    testlib::expect_error "bounds" {needs lo <= hi} {
        placement::least_gap [list placement_test::step 1.0 {}] 3.0 0.0 0.1 0.005
    }
    testlib::expect_error "garbled" {step 'x' is not a number} {
        placement::least_gap [list placement_test::step 1.0 {}] 0.0 3.0 x 0.005
    }
}

# ------------------------------------------------------------------------------
# ltg_dcell beside kit cells, in Magic
# ------------------------------------------------------------------------------

set placement_test::sides [placement::read_sides [file join $root cells ltg_dcell ltg_dcell.place]]

dict for {side spec} $placement_test::sides {
    set gap [dict get $spec gap]
    set closer [format %.3f [expr {max(0.0, $gap - 0.5)}]]
    testlib::test "placement: ltg_dcell $side at its gap of $gap um is clean" {
        set verdict [placement::judge [placement::run ltg_dcell $side $gap]]
        if {![dict get $verdict clean]} {
            error [placement::describe $verdict]
        }
    }
    testlib::test "placement: ltg_dcell $side at $closer um reports [dict get $spec expect]" {
        set verdict [placement::judge [placement::run ltg_dcell $side $closer]]
        testlib::expect "clean" [dict get $verdict clean] 0
        if {![placement::reports $verdict [dict get $spec expect]]} {
            error "reports [placement::describe $verdict]"
        }
    }
}

testlib::test "placement: ltg_dcell rails touching a kit row are DRC clean but joined" {
    set verdict [placement::judge [placement::run ltg_dcell bottom 0.24]]
    testlib::expect "DRC errors" [dict get $verdict errors] 0
    testlib::expect "clean" [dict get $verdict clean] 0
    set nets {}
    foreach join [dict get $verdict joins] {
        foreach node [lindex $join 2] {
            lappend nets [lindex [split $node /] end]
        }
    }
    testlib::expect "VSS joins VPWR" [expr {"VPWR" in $nets}] 1
}

testlib::test "placement: a kit that is not there fails" {
    testlib::expect_error "nokit" {Magic reported: no kit cell folder .*nokit} {
        placement::run ltg_dcell top 1.15 -kit nokit \
            -dir [file join $placement_test::work nokit]
    }
}

testlib::test "placement: a missing or garbled layout fails" {
    set c $placement_test::cases
    testlib::expect_error "missing" {Magic reported: no layout} {
        placement::run ltg_dcell top 1.15 -gds [file join $c no_such.gds] \
            -dir [file join $placement_test::work nogds]
    }
    testlib::expect_error "garbled" {Magic reported: .* holds no cell ltg_dcell} {
        placement::run ltg_dcell top 1.15 -gds [file join $c garbled.gds.txt] \
            -dir [file join $placement_test::work garbled]
    }
}

testlib::test "placement: a layout outside its LEF outline fails" {
    testlib::expect_error "outline" {outside its 20.240 x 8.160 outline} {
        placement::run ltg_dcell top 1.15 -lef [file join $placement_test::cases small.lef] \
            -dir [file join $placement_test::work small]
    }
}

testlib::test "placement: Magic that dies or is missing fails" {
    testlib::expect_error "crash" {ends before done} {
        placement::run ltg_dcell top 1.15 \
            -magic [list tclsh [file join $placement_test::cases crash_magic.tcl]] \
            -dir [file join $placement_test::work crash]
    }
    testlib::expect_error "missing" {wrote no result} {
        placement::run ltg_dcell top 1.15 -magic [list no_such_magic_nokit] \
            -dir [file join $placement_test::work nomagic]
    }
}

# ------------------------------------------------------------------------------
# Stated gaps against the hand figure
# ------------------------------------------------------------------------------

source [file join $root hand placement.tcl]

# kit margins: the worse of the tap and the inverter on each edge
proc placement_test::kit_margins {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join $pdk sky130A libs.ref sky130_fd_sc_hd mag]
    set result {}
    foreach name {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_1} {
        dict for {layer edges} [hand_place::layer_margins [file join $dir $name.mag]] {
            dict for {edge m} $edges {
                if {[dict exists $result $layer $edge]} {
                    set m [expr {min($m, [dict get $result $layer $edge])}]
                }
                dict set result $layer $edge $m
            }
        }
    }
    return $result
}

testlib::test "hand placement: stated gaps of ltg_dcell against the hand figure" {
    lassign [placement::outline [file join $root cells ltg_dcell ltg_dcell.lef] ltg_dcell] w h
    set lib [hand_place::layer_margins [file join $root build mag ltg_dcell.mag] [list 0 0 $w $h]]
    set kit [placement_test::kit_margins]
    testlib::expect_near "kit n-well reach" [expr {-[dict get $kit nwell left]}] 0.19 1e-9
    testlib::expect_near "kit rail reach" [expr {-[dict get $kit metal1 top]}] 0.24 1e-9
    dict for {side spec} $placement_test::sides {
        testlib::expect_near "$side" [hand_place::gap $side $lib $kit] [dict get $spec gap] 0.0051
    }
}

testlib::test "hand placement: the larger of the n-well and metal terms, either order" {
    set kit {nwell {top -0.19 bottom 0.0 left -0.19 right -0.19}
             metal1 {top -0.24 bottom -0.24 left 0.0 right 0.0}}
    set lib {nwell {top 1.0 bottom 4.0 left 1.0 right 1.5}
             metal1 {top 0.0 bottom 0.0 left 0.0 right 0.0}}
    testlib::expect_near "n-well sets top" [hand_place::gap top $lib $kit] 1.19 1e-9
    testlib::expect_near "metal sets bottom" [hand_place::gap bottom $lib $kit] 0.38 1e-9
    testlib::expect_near "right" [hand_place::gap right $lib $kit] 0.69 1e-9
    dict set lib nwell bottom 1.5
    testlib::expect_near "n-well sets bottom" [hand_place::gap bottom $lib $kit] 0.69 1e-9
    dict unset lib nwell
    testlib::expect_near "no n-well" [hand_place::gap top $lib $kit] 0.38 1e-9
}

testlib::test "hand placement: a missing or garbled layout fails" {
    set c $placement_test::cases
    testlib::expect_error "missing" {layout file missing} {
        hand_place::read_mag [file join $c no_such.mag] nwell
    }
    testlib::expect_error "garbled" {cannot read 'rect 10 x 20 40'} {
        hand_place::read_mag [file join $c garbled.mag] nwell
    }
    testlib::expect_error "no bbox" {has no FIXED_BBOX} {
        hand_place::layer_margins [file join $c nobbox.mag]
    }
}
