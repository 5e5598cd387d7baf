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
    testlib::expect_error "no kit area" {phase b has no drc_total, ext or kit_area line} {
        placement::parse_result [placement_test::edited {kit_area b} -]
    }
    testlib::expect_error "kit area" {unparsed line} {
        placement::parse_result [placement_test::edited {kit_area a} "placement: kit_area a -2.94 0.0 -1.1"]
    }
    testlib::expect_error "box dropped" {phase b has 2 error boxes for 3 DRC errors} {
        placement::parse_result [placement_test::edited {box b -1 4.025} -]
    }
    testlib::expect_error "box garbled" {unparsed line} {
        placement::parse_result [placement_test::edited {box b -1 4.025} \
            "placement: box b -1 4.025 -0.91 Spacing (nwell.8)"]
    }
}

testlib::test "placement result: DRC errors beyond the guard from the kit cells" {
    set result [placement::parse_result [placement_test::text result_left.txt]]
    testlib::expect "run" [placement::far_errors $result $placement::guard] {}
    set phases {}
    dict set phases a [dict create area {0 10 100 12.72} boxes {
        {1 5 2 7 {at the guard (r1)}} {1 2 2 3 {far (r2)}} {1 6.99 2 7.01 {near (r3)}}}]
    dict set phases b [dict create area {0 10 100 12.72} boxes {
        {1 1 2 2 {farther (r4)}} {1 6.999 2 6.999 {just past (r5)}}}]
    set far [placement::far_errors [dict create phases $phases] 3.0]
    testlib::expect "far" [lmap f $far {lindex $f 2}] {{farther (r4)} {far (r2)} {just past (r5)}}
    dict set phases b boxes [lreverse [dict get $phases b boxes]]
    set far [placement::far_errors [dict create phases $phases] 3.0]
    testlib::expect "other order" [lmap f $far {lindex $f 2}] {{farther (r4)} {far (r2)} {just past (r5)}}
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

# a result whose phases hold the given DRC error texts and counts, and joins
proc placement_test::result_of {drc_a drc_b {joins_b {}}} {
    set phases {}
    foreach {phase drc joins} [list a $drc_a {} b $drc_b $joins_b] {
        set total 0
        foreach {text count} $drc {
            incr total $count
        }
        dict set phases $phase [dict create kit 6 drc $drc total $total ext x joins $joins]
    }
    return [dict create phases $phases]
}

namespace eval placement_test {
    variable hv_lv_text "Spacing of HV nwell to LV nwell < 2.0um (nwell.8)"
    variable met1_text  "Metal1 spacing < 0.14um (met1.2)"
    variable join       {{lib/VSS {kit_1/VPWR}}}
}

testlib::test "placement verdict: other rules are kept apart from the n-well spacing" {
    set hv $placement_test::hv_lv_text
    set m1 $placement_test::met1_text
    foreach {a b} [list [list $hv 2] [list $m1 1] [list $m1 1] [list $hv 2]] {
        set verdict [placement::judge [placement_test::result_of $a $b]]
        testlib::expect "rules" [dict get $verdict rules] {met1.2 nwell.8}
        testlib::expect "others" [dict get $verdict others] met1.2
        testlib::expect "hv_lv" [dict get $verdict hv_lv] 2
    }
}

testlib::test "placement verdict: the words that a closer case must report" {
    set hv $placement_test::hv_lv_text
    set m1 $placement_test::met1_text
    set j  $placement_test::join
    foreach {a b joins want} [list \
        {}           {}           $j  join \
        [list $hv 3] {}           {}  hv_lv \
        {}           [list $m1 1] {}  met1.2 \
        [list $hv 1] [list $m1 2] $j  {join hv_lv met1.2}] {
        set verdict [placement::judge [placement_test::result_of $a $b $joins]]
        set words [placement::expect_words $verdict]
        testlib::expect "words" $words $want
        testlib::expect "reported" [placement::reports $verdict $words] 1
    }
    testlib::expect_error "clean" {clean arrangement reports nothing} {
        placement::expect_words [placement::judge [placement_test::result_of {} {}]]
    }
}

testlib::test "placement verdict: a join names the cell's own nets first" {
    set verdict [dict create clean 0 errors 0 rules {} joins {
        {a {lib/VSS lib/X1/VSS lib/X2/VSS} {kit_1/VPWR kit_2/VPB}}
        {b {lib/X1/VSS} {kit_3/VGND}}}]
    testlib::expect "text" [placement::describe $verdict] [join {
        "0 DRC errors; phase a joins lib/VSS (and 2 subcell nodes) with 2 kit nodes (VPB, VPWR);"
        "phase b joins lib/X1/VSS with 1 kit nodes (VGND)"}]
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

testlib::test "placement sides: the closer case is 0.5 um in, never past abutment" {
    foreach {gap want} {1.15 0.650 0.505 0.005 0.5 0.000 0.085 0.000 0 0.000} {
        testlib::expect "gap $gap" [placement::closer $gap] $want
    }
    foreach gap {-0.1 x ""} {
        testlib::expect_error "gap '$gap'" {is not a length of 0 or more} {
            placement::closer $gap
        }
    }
}

testlib::test "placement sides: a written table reads back in the fixed order" {
    set rows {right  {gap 0.97  expect hv_lv}
              left   {gap 1.19  expect hv_lv}
              bottom {gap 0.085 expect {join met1.2}}
              top    {gap 1.15  expect hv_lv}}
    set text [placement::side_table ltg_ring $rows lib/placement_search.tcl]
    set lines [split $text \n]
    testlib::expect "first line" [lindex $lines 0] "# generated by lib/placement_search.tcl"
    testlib::expect "order" [lmap line [lrange $lines 5 8] {lindex $line 0}] {top bottom left right}
    testlib::expect "bottom" [lindex $lines 6] "bottom    0.085      join met1.2"
    file mkdir $placement_test::work
    set path [file join $placement_test::work written.place]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    set sides [placement::read_sides $path]
    testlib::expect "bottom read" [dict get $sides bottom] {gap 0.085 expect {join met1.2}}
    testlib::expect "right read" [dict get $sides right] {gap 0.970 expect hv_lv}
}

testlib::test "placement sides: a table with a side missing, extra or garbled fails" {
    set good {top {gap 1.15 expect hv_lv} bottom {gap 0.085 expect join}
              left {gap 1.19 expect hv_lv} right {gap 1.19 expect hv_lv}}
    set rows $good
    dict unset rows left
    testlib::expect_error "missing" {no left side} {
        placement::side_table ltg_ring $rows generator
    }
    set rows $good
    dict set rows middle {gap 1.0 expect hv_lv}
    testlib::expect_error "extra" {sides other than} {
        placement::side_table ltg_ring $rows generator
    }
    set rows $good
    dict set rows top gap 1,15
    testlib::expect_error "gap" {gap '1,15' of side top} {
        placement::side_table ltg_ring $rows generator
    }
    set rows $good
    dict set rows right expect {}
    testlib::expect_error "expect" {side right of ltg_ring has nothing to report} {
        placement::side_table ltg_ring $rows generator
    }
}

testlib::test "placement outline: reads SIZE and refuses a bad LEF" {
    testlib::expect "ltg_dcell" [placement::outline \
        [file join $root cells ltg_dcell ltg_dcell.lef] ltg_dcell] {28.060 8.160}
    testlib::expect "ltg_ring" [placement::outline \
        [file join $root cells ltg_ring ltg_ring.lef] ltg_ring] {369.380 8.160}
    set c $placement_test::cases
    testlib::expect_error "no END" {has no MACRO ltg_ring} {
        placement::outline [file join $c cut.lef] ltg_ring
    }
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

# stand-in batch of least_gaps: a step edge for each side, or a failure
proc placement_test::sides_batch {edges requests} {
    set answers {}
    foreach request $requests {
        lassign $request side gap
        set edge [dict get $edges $side]
        if {$edge eq "fail"} {
            lappend answers [list 0 "not judged at $gap"]
        } else {
            lappend answers [list 1 [step $edge {} $gap]]
        }
    }
    return $answers
}

testlib::test "placement search: all sides at once find the gaps of one at a time" {
    set edges {top 1.15 bottom 0.38 left 1.19 right 1.11}
    set found [placement::least_gaps {top bottom left right} \
        [list placement_test::sides_batch $edges] 0.0 3.0 0.1 0.005]
    dict for {side edge} $edges {
        set alone [placement::least_gap [list placement_test::step $edge {}] 0.0 3.0 0.1 0.005]
        testlib::expect $side [dict get $found $side] [list 1 $alone]
    }
}

testlib::test "placement search: a side that fails leaves the others" {
    set edges {top fail left 1.19 right 5.0}
    set found [placement::least_gaps {top left right} \
        [list placement_test::sides_batch $edges] 0.0 3.0 0.1 0.005]
    testlib::expect "top" [dict get $found top] {0 {not judged at 3.0}}
    testlib::expect "left" [dict get $found left] {1 1.190}
    testlib::expect "right" [regexp {^0 .*not clean at the largest gap} [dict get $found right]] 1
}

testlib::test "placement search: a short batch answer or a side named twice fails" {
    testlib::expect_error "short" {batch gave 0 answers for 2 gaps} {
        placement::least_gaps {top left} {apply {{requests} {return {}}}} 0.0 3.0 0.1 0.005
    }
    testlib::expect_error "twice" {side is named twice} {
        placement::least_gaps {top top} [list placement_test::sides_batch {top 1.0}] 0.0 3.0 0.1 0.005
    }
}

# ------------------------------------------------------------------------------
# Magic runs side by side
# ------------------------------------------------------------------------------

# stand-in Magic runs of one batch, each noting how many others it met
proc placement_test::batch {name count jobs} {
    variable cases
    variable work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir [file join $dir shared]
    set requests {}
    for {set k 0} {$k < $count} {incr k} {
        lappend requests [list ltg_dcell top 1.15 -dir [file join $dir run_$k] \
            -magic [list tclsh [file join $cases overlap_magic.tcl]]]
    }
    set outcomes [placement::run_all $requests $jobs]
    set fd [open [file join $dir shared met.txt]]
    set met [lsort -integer [split [string trim [read $fd]] \n]]
    close $fd
    return [list $outcomes $met]
}

testlib::test "placement runs: no more Magic runs at once than asked" {
    lassign [placement_test::batch one 2 1] outcomes met
    testlib::expect "one at a time" $met {0 0}
    lassign [placement_test::batch two 3 2] outcomes met
    testlib::expect "runs" [llength $met] 3
    testlib::expect "two at a time" [expr {[lindex $met end] <= 1}] 1
}

testlib::test "placement runs: outcomes in the order asked, failures kept apart" {
    lassign [placement_test::batch order 3 2] outcomes met
    set k 0
    foreach outcome $outcomes {
        lassign $outcome ok message
        testlib::expect "ok $k" $ok 0
        testlib::expect "run $k" [regexp "run_$k/magic.log\$" $message] 1
        incr k
    }
    set outcomes [placement::run_all [list {ltg_dcell top x} \
        [list ltg_dcell top 1.15 -magic no_such_magic_nokit \
             -dir [file join $placement_test::work order nomagic]]] 2]
    testlib::expect "bad gap" [lindex $outcomes 0] {0 {placement: gap 'x' is not a length of 0 or more}}
    testlib::expect "no Magic" [regexp {^0 .*wrote no result} [lindex $outcomes 1]] 1
}

testlib::test "placement runs: a count of jobs that is not 1 or more fails" {
    foreach jobs {0 -1 two ""} {
        testlib::expect_error "jobs '$jobs'" {is not a count of 1 or more} {
            placement::run_all {} $jobs
        }
    }
}

# ------------------------------------------------------------------------------
# Library cells beside kit cells, in Magic
# ------------------------------------------------------------------------------

# Every arrangement is run first, two Magic runs at a time, and each test
# then judges its own.
namespace eval placement_test {
    variable cells    {ltg_dcell ltg_ring}
    variable jobs     2
    variable sides    {}
    variable requests {{ltg_dcell bottom 0.24}}
    variable outcomes {}
}

proc placement_test::verdict {cell side gap} {
    variable outcomes
    lassign [dict get $outcomes [list $cell $side $gap]] ok value
    if {!$ok} {
        error $value
    }
    return [placement::judge $value]
}

foreach cell $placement_test::cells {
    testlib::test "placement: $cell side table reads" {
        dict set placement_test::sides $cell \
            [placement::read_sides [file join $root cells $cell $cell.place]]
    }
    if {[dict exists $placement_test::sides $cell]} {
        dict for {side spec} [dict get $placement_test::sides $cell] {
            set gap [dict get $spec gap]
            lappend placement_test::requests [list $cell $side $gap] \
                [list $cell $side [placement::closer $gap]]
        }
    }
}
foreach request $placement_test::requests \
        outcome [placement::run_all $placement_test::requests $placement_test::jobs] {
    dict set placement_test::outcomes $request $outcome
}

dict for {cell sides} $placement_test::sides {
    dict for {side spec} $sides {
        set gap [dict get $spec gap]
        set closer [placement::closer $gap]
        testlib::test "placement: $cell $side at its gap of $gap um is clean" {
            set verdict [placement_test::verdict $cell $side $gap]
            if {![dict get $verdict clean]} {
                error [placement::describe $verdict]
            }
        }
        testlib::test "placement: $cell $side at $closer um reports [dict get $spec expect]" {
            set verdict [placement_test::verdict $cell $side $closer]
            testlib::expect "clean" [dict get $verdict clean] 0
            if {![placement::reports $verdict [dict get $spec expect]]} {
                error "reports [placement::describe $verdict]"
            }
        }
    }
}

testlib::test "placement: ltg_dcell rails touching a kit row are DRC clean but joined" {
    set verdict [placement_test::verdict ltg_dcell bottom 0.24]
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

testlib::test "placement: a DRC error far from every kit cell stops the run" {
    testlib::expect_error "far" {1 DRC errors lie more than 3.0 um from every kit cell, up to 21.10 um \(phase b} {
        placement::run ltg_dcell left 1.1 \
            -magic [list tclsh [file join $placement_test::cases result_magic.tcl] result_far.txt] \
            -dir [file join $placement_test::work far]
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

# Every side is compared before the test fails, so that one report names
# all the sides that disagree.
dict for {cell sides} $placement_test::sides {
    testlib::test "hand placement: stated gaps of $cell against the hand figure" {
        lassign [placement::outline [file join $root cells $cell $cell.lef] $cell] w h
        set lib [hand_place::layer_margins [file join $root build mag $cell.mag] [list 0 0 $w $h]]
        set kit [placement_test::kit_margins]
        testlib::expect_near "kit n-well reach" [expr {-[dict get $kit nwell left]}] 0.19 1e-9
        testlib::expect_near "kit rail reach" [expr {-[dict get $kit metal1 top]}] 0.24 1e-9
        set misses {}
        dict for {side spec} $sides {
            if {[catch {
                testlib::expect_near "$side" [hand_place::gap $side $lib $kit] [dict get $spec gap] 0.0051
            } message]} {
                lappend misses $message
            }
        }
        if {[llength $misses]} {
            error [join $misses \n]
        }
    }
}

testlib::test "hand placement: subcells count with their transforms" {
    set c $placement_test::cases
    set want {nwell {top 0.05 bottom 1.0 left 0.2 right 0.2}
              metal1 {top 0.0 bottom 0.0 left 0.0 right 0.0}}
    foreach name {hier_row hier_row_swapped} {
        set got [hand_place::layer_margins [file join $c $name.mag]]
        dict for {layer edges} $want {
            dict for {edge m} $edges {
                testlib::expect_near "$name $layer $edge" [dict get $got $layer $edge] $m 1e-9
            }
        }
    }
    set got [hand_place::layer_margins [file join $c hier_block.mag]]
    dict for {edge m} {top 0.2 bottom 0.2 left 0.05 right 1.0} {
        testlib::expect_near "rotated $edge" [dict get $got nwell $edge] $m 1e-9
    }
}

# The tiles' n-well reaches 0.33 um past their sides, so at the block's
# ends the closing ends' own n-well lies farther out and sets the margin.
testlib::test "hand placement: ltg_ring margins count its own n-well and its tiles'" {
    set mag [file join $root build mag ltg_ring.mag]
    set own [checklayout::mag_nm [checklayout::read_mag $mag] 10]
    testlib::expect "own n-well" [dict exists $own paint nwell] 1
    set outline [dict get [hand_place::read_mag $mag {}] bbox]
    set ends [lmap v [checklayout::bbox [dict get $own paint nwell]] {expr {$v / 1000.0}}]
    set ends [hand_place::margins $ends $outline]
    set tile [hand_place::layer_margins [file join $root build mag ltg_dcell_tile.mag]]
    set got  [hand_place::layer_margins $mag]
    foreach {what margins want} [list \
        "closing ends" $ends                  {top 1.04 bottom 4.065 left 1.0   right 1.0} \
        "tile"         [dict get $tile nwell] {top 1.04 bottom 4.065 left -0.33 right -0.33} \
        "ring"         [dict get $got nwell]  {top 1.04 bottom 4.065 left 1.0   right 1.0}] {
        dict for {edge m} $want {
            testlib::expect_near "$what n-well $edge" [dict get $margins $edge] $m 1e-6
        }
    }
}

testlib::test "hand placement: an unreadable subcell fails" {
    set c $placement_test::cases
    foreach {name pattern} {
        hier_missing     {layout file missing: .*hier_nosuch.mag}
        hier_array       {use A of hier_stage .* is an array}
        hier_notransform {use A of hier_stage .* has no transform}
        hier_skew        {transform '2 0 0 0 1 0' that is not a rotation or mirror}
        hier_loop        {nested more than 16 deep}
    } {
        testlib::expect_error $name $pattern {
            hand_place::layer_margins [file join $c $name.mag]
        }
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

testlib::test "hand placement: the kit's p-well reach sets a gap that no other term does, either edge" {
    set lib {nwell {top 1.0 bottom 4.0 left 1.0 right 1.0}
             metal1 {top 0.0 bottom 1.12 left 0.0 right 0.0}}
    foreach {top bottom} {-0.085 0.0 0.0 -0.085} {
        set kit [dict create nwell {top -0.19 bottom 0.0 left -0.19 right -0.19} \
                             metal1 {top -0.24 bottom -0.24 left 0.0 right 0.0} \
                             pwell [dict create top $top bottom $bottom left 0.145 right 0.145]]
        testlib::expect_near "bottom, kit p-well at $top $bottom" [hand_place::gap bottom $lib $kit] 0.085 1e-9
        testlib::expect_near "left, p-well inside the kit" [hand_place::gap left $lib $kit] 1.19 1e-9
    }
    dict set lib metal1 bottom 0.0
    testlib::expect_near "metal still wins" [hand_place::gap bottom $lib $kit] 0.38 1e-9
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
