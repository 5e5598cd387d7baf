# ==============================================================================
# test_fingers.tcl : finger check readers, comparison and runs
# ==============================================================================

source [file join $root lib fingers.tcl]
source [file join $root lib check_layout_run.tcl]

# Each test run works in its own folder, removed when every test passed.
namespace eval fingertest {
    variable root      $::root
    variable cases     [file join $::root tests cases fingers]
    variable work      [file join $::root build tests fingers[pid]]
    variable dcell     [file join $::root cells ltg_dcell ltg_dcell.spice]
    variable extracted [file join $::root tests cases fingers dcell_extracted.spice]
}

proc fingertest::case {name} {
    variable cases
    return [file join $cases $name]
}

# problems of a schematic subckt against a layout netlist of fc_small
proc fingertest::small {subckt layout {schematic small_variants.spice}} {
    variable cases
    return [fingers::compare \
        [fingers::schematic [case $schematic] $subckt $cases] \
        [fingers::extracted [case $layout] fc_small]]
}

proc fingertest::small_cell {} {
    return [case [file join cells fc_small fc_small.spice]]
}

# problems of the delay cell schematic at path against the committed netlist
proc fingertest::dcell {path} {
    variable root
    variable extracted
    return [fingers::check_files $path $extracted ltg_dcell $root]
}

# exactly one problem, matching pattern
proc fingertest::expect_one {problems pattern} {
    if {[llength $problems] != 1} {
        error "want one problem, got [llength $problems]: [join $problems {; }]"
    }
    if {![regexp -- $pattern [lindex $problems 0]]} {
        error "problem '[lindex $problems 0]' does not match '$pattern'"
    }
}

proc fingertest::expect_pass {problems} {
    if {[llength $problems]} {
        error "want no problem, got: [join $problems {; }]"
    }
}

# ------------------------------------------------------------------------------
# Delay cell against its committed netlist
# ------------------------------------------------------------------------------

testlib::test "fingers: ltg_dcell schematic against its extracted netlist passes" {
    fingertest::expect_pass [fingertest::dcell $fingertest::dcell]
}

testlib::test "fingers: ltg_dcell by total width fails naming XMPS" {
    set problems [fingertest::dcell [fingertest::case dcell_total_width.spice]]
    set xmps [lsearch -all -inline -glob $problems "finger: XMPS *"]
    testlib::expect "XMPS line" $xmps [list "finger: XMPS (ptop VBP VDDA VDDA,\
        pfet_g5v0d10v5): schematic 1 finger of 2.000 by 2.000 um, layout 2\
        fingers of 1.000 by 2.000 um"]
    testlib::expect "six devices" [llength $problems] 6
}

testlib::test "fingers: ltg_dcell XMPS one finger over and one under fails" {
    fingertest::expect_one [fingertest::dcell [fingertest::case dcell_xmps_m3.spice]] \
        {^finger: XMPS \(.*\): schematic 3 fingers of 1.000 by 2.000 um, layout 2 fingers of 1.000 by 2.000 um$}
    fingertest::expect_one [fingertest::dcell [fingertest::case dcell_xmps_m1.spice]] \
        {^finger: XMPS \(.*\): schematic 1 finger of 1.000 by 2.000 um, layout 2 fingers of 1.000 by 2.000 um$}
}

# ------------------------------------------------------------------------------
# Small cell
# ------------------------------------------------------------------------------

testlib::test "fingers: small cell with shorted dummies in the layout passes" {
    set devices [fingers::extracted [fingertest::case small_layout.spice] fc_small]
    testlib::expect "devices read" [llength $devices] 6
    fingertest::expect_pass [fingertest::small fc_small small_layout.spice \
        [file join cells fc_small fc_small.spice]]
}

testlib::test "fingers: a shorted dummy in the schematic is dropped" {
    fingertest::expect_pass [fingertest::small fc_dummy small_layout.spice]
}

testlib::test "fingers: finger L 5 nm over and under fails" {
    fingertest::expect_one [fingertest::small fc_parallel small_layout_l_up.spice] \
        {^finger: XP1a, XP1b \(Y A mid VDDA, pfet_g5v0d10v5\): schematic 2 fingers of 1.000 by 2.000 um, layout 1 finger of 1.000 by 2.000 um and 1 finger of 1.000 by 2.005 um$}
    fingertest::expect_one [fingertest::small fc_parallel small_layout_l_down.spice] \
        {layout 1 finger of 1.000 by 1.995 um and 1 finger of 1.000 by 2.000 um$}
}

testlib::test "fingers: finger W 5 nm over and under fails" {
    fingertest::expect_one [fingertest::small fc_parallel small_layout_w_up.spice] \
        {^finger: XP1a, XP1b .* layout 1 finger of 1.000 by 2.000 um and 1 finger of 1.005 by 2.000 um$}
    fingertest::expect_one [fingertest::small fc_parallel small_layout_w_down.spice] \
        {^finger: XP1a, XP1b .* layout 1 finger of 0.995 by 2.000 um and 1 finger of 1.000 by 2.000 um$}
}

testlib::test "fingers: a layout finger with no schematic device fails" {
    fingertest::expect_one [fingertest::small fc_parallel small_layout_extra.spice] \
        {^finger: no schematic device, layout X6 \(Y VSS VSS VSS, nfet_g5v0d10v5\): schematic no finger, layout 1 finger of 0.420 by 0.800 um$}
}

testlib::test "fingers: a schematic device with no layout finger fails" {
    fingertest::expect_one [fingertest::small fc_parallel small_layout_missing.spice] \
        {^finger: XN1 \(Y A VSS VSS, nfet_g5v0d10v5\): schematic 1 finger of 0.420 by 0.500 um, layout no finger$}
}

testlib::test "fingers: parallel schematic devices add up, three against two fails" {
    fingertest::expect_pass [fingertest::small fc_parallel small_layout.spice]
    fingertest::expect_one [fingertest::small fc_parallel_over small_layout.spice] \
        {^finger: XP1a, XP1b \(.*\): schematic 3 fingers of 1.000 by 2.000 um, layout 2 fingers}
}

testlib::test "fingers: net names compare without case" {
    fingertest::expect_pass [fingertest::small fc_case small_layout.spice]
}

testlib::test "fingers: continuation lines are joined, one under a comment fails" {
    fingertest::expect_pass [fingertest::small fc_continued small_layout_continued.spice]
    testlib::expect_error "schematic" {continuation .* follows no statement} {
        fingers::schematic [fingertest::case small_orphan.spice] fc_small $fingertest::cases
    }
    testlib::expect_error "layout" {continuation .* follows no statement} {
        fingers::extracted [fingertest::case small_layout_orphan.spice] fc_small
    }
}

# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

testlib::test "fingers: garbled layout netlists fail" {
    foreach {name pattern} {
        small_layout_unknown.spice    {unknown line 'R0 VSS Y 12.5'}
        small_layout_no_w.spice       {no w= or l=}
        small_layout_bad_param.spice  {unknown parameter 'nf'}
        small_layout_thin.spice       {not a four-terminal kit device}
        small_layout_no_ends.spice    {has no .ends}
        small_layout_no_subckt.spice  {unknown line .* before the .subckt}
        small_layout_other.spice      {subckt fc_other, not fc_small}
        small_layout_after.spice      {after the .ends}
    } {
        set path [fingertest::case $name]
        testlib::expect_error $name $pattern {fingers::extracted $path fc_small}
        set problems [fingers::check_files [fingertest::small_cell] $path fc_small \
            $fingertest::cases]
        fingertest::expect_one $problems "^finger: .*$pattern"
    }
}

testlib::test "fingers: missing layout netlist and missing schematic fail" {
    set none [fingertest::case no_such.spice]
    fingertest::expect_one [fingers::check_files [fingertest::small_cell] $none fc_small \
        $fingertest::cases] {^finger: cannot read .*no_such.spice}
    fingertest::expect_one [fingers::check_files $none [fingertest::case small_layout.spice] \
        fc_small $fingertest::cases] {^finger: cannot read .*no_such.spice}
    testlib::expect_error "no subckt" {no subckt fc_none} {
        fingers::schematic [fingertest::case small_variants.spice] fc_none $fingertest::cases
    }
}

testlib::test "fingers: schematic lines that cannot be read fail" {
    set path [fingertest::case small_variants.spice]
    foreach {subckt pattern} {
        fc_nf             {'nf' in .* state parallel fingers with m}
        fc_half           {m '1.5' is not a whole number}
        fc_zero           {m '0' is not a whole number}
        fc_no_l           {no w= or l=}
        fc_mline          {unparsed line 'M1}
        fc_instance_param {parameters on instance}
    } {
        testlib::expect_error $subckt $pattern {
            fingers::schematic $path $subckt $fingertest::cases
        }
    }
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

testlib::test "fingers: ltg_ring flattens to 15 stages of 16 devices" {
    set devices [fingers::schematic [file join $root cells ltg_ring ltg_ring.spice] \
        ltg_ring $root]
    testlib::expect "count" [llength $devices] 240
    set names {}
    foreach device $devices {
        lappend names [dict get $device name]
    }
    testlib::expect "x10 devices" [llength [lsearch -all $names x10_*]] 16
    set xmps [lindex $devices [lsearch -exact $names x10_XMPS]]
    testlib::expect "x10 XMPS" [list [dict get $xmps d] [dict get $xmps g] [dict get $xmps s]] \
        {x10_ptop VBP VDDA}
    set xmp1 [lindex $devices [lsearch -exact $names x1_XMP1]]
    testlib::expect "x1 XMP1 on the wrap-around" \
        [list [dict get $xmp1 d] [dict get $xmp1 g] [dict get $xmp1 s]] {N1 N15 x1_vtop}
}

testlib::test "fingers: nested instances name their nets level by level" {
    set cases $fingertest::cases
    set devices [fingers::schematic [file join $cases cells fc_deep fc_deep.spice] fc_deep $cases]
    testlib::expect "count" [llength $devices] 6
    set first [lindex $devices 0]
    testlib::expect "name" [dict get $first name] xt_x1_XP1
    testlib::expect "nets" [list [dict get $first d] [dict get $first g] [dict get $first s] \
        [dict get $first b]] {xt_n1 IN xt_x1_mid VDDA}
    set last [lindex $devices end]
    testlib::expect "last" [list [dict get $last name] [dict get $last d] [dict get $last g]] \
        {xt_x2_XN1 OUT xt_n1}
}

testlib::test "fingers: unknown subckt, port count and recursion fail" {
    set cases $fingertest::cases
    foreach {cell pattern} {
        fc_unknown {instance X1 of unknown subckt nokit_cell}
        fc_ports   {instance X1 of fc_small has 3 nodes, fc_small has 4 ports}
        fc_loop    {instance X1 of fc_loop: recursion}
    } {
        set path [file join $cases cells $cell $cell.spice]
        testlib::expect_error $cell $pattern {fingers::schematic $path $cell $cases}
        fingertest::expect_one [fingers::check_files $path [fingertest::case small_layout.spice] \
            $cell $cases] {^finger: }
    }
}

# ------------------------------------------------------------------------------
# Runs of signoff extract
# ------------------------------------------------------------------------------

testlib::test "fingers: built ltg_dcell, ltg_ring and ltg_ring7 pass" {
    foreach cell {ltg_dcell ltg_ring ltg_ring7} {
        set problems [fingers::check $root $cell]
        if {[llength $problems]} {
            error "$cell: [join $problems {; }]"
        }
    }
}

testlib::test "fingers: a cell that signoff does not know fails, its stale netlist unread" {
    set stale [file join $root build extracted nokit_cell.spice]
    file mkdir [file dirname $stale]
    file copy -force [fingertest::case small_layout.spice] $stale
    fingertest::expect_one [fingers::check $root nokit_cell] \
        {^finger: signoff extract of nokit_cell exited with status 1: .*nokit_cell}
    testlib::expect "stale netlist deleted" [file exists $stale] 0
}

# A stand-in signoff on PATH that writes no netlist, or that hangs.
proc fingertest::with_signoff {body script} {
    variable work
    set bin [file join $work bin]
    file mkdir $bin
    set fd [open [file join $bin signoff] w]
    puts $fd "#!/bin/sh\n$body"
    close $fd
    file attributes [file join $bin signoff] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set status [catch {uplevel 1 $script} result]
    set ::env(PATH) $path
    if {$status} {
        error $result
    }
    return $result
}

# These run in a root of their own, so that the built netlists stay.
testlib::test "fingers: an extract run that writes nothing or times out fails" {
    set tree [file join $fingertest::work tree]
    file mkdir [file join $tree build extracted]
    set stale [file join $tree build extracted fc_small.spice]
    file copy -force [fingertest::case small_layout.spice] $stale
    set problems [fingertest::with_signoff "exit 0" {fingers::check $tree fc_small}]
    fingertest::expect_one $problems {^finger: signoff extract of fc_small wrote no }
    testlib::expect "stale netlist deleted" [file exists $stale] 0
    set saved $fingers::timeout
    set fingers::timeout 1
    set status [catch {
        fingertest::with_signoff "exec sleep 5" {fingers::check $tree fc_small}
    } problems]
    set fingers::timeout $saved
    testlib::expect "status" $status 0
    fingertest::expect_one $problems {^finger: signoff extract of fc_small timed out after 1 s}
}

# ------------------------------------------------------------------------------
# Layout check run
# ------------------------------------------------------------------------------

testlib::test "fingers: check-layout fails a cell on its fingers when Magic passes" {
    set mag [file join $root build mag ltg_dcell.mag]
    if {![file exists $mag]} {
        error "$mag is not built (run make layout)"
    }
    set failing [list apply {{schematic extracted root cell} {
        fingers::check_files $schematic $extracted $cell $root
    }} [fingertest::case dcell_total_width.spice] $fingertest::extracted $root]
    lassign [checkrun::check_all $mag $failing [file join $fingertest::work check]] \
        verdict reasons
    testlib::expect "verdict" $verdict fail
    testlib::expect "only finger lines" [llength [lsearch -all -not -glob $reasons "finger: *"]] 0
    testlib::expect "XMPS named" [llength [lsearch -all -glob $reasons "finger: XMPS *"]] 1

    # a finger step that passes leaves the cell passing
    set passing [list apply {{schematic extracted root cell} {
        fingers::check_files $schematic $extracted $cell $root
    }} $fingertest::dcell $fingertest::extracted $root]
    lassign [checkrun::check_all $mag $passing [file join $fingertest::work check]] \
        verdict reasons
    testlib::expect "passing step" [list $verdict $reasons] {pass {}}

    # a finger step that raises an error fails the cell too
    lassign [checkrun::check_all $mag {error "no step"} [file join $fingertest::work check]] \
        verdict reasons
    testlib::expect "error verdict" $verdict fail
    testlib::expect "error reason" $reasons {{finger: no step}}
}

# ------------------------------------------------------------------------------
# Clean-up
# ------------------------------------------------------------------------------

if {![llength [lsearch -all -glob $testlib::failed "fingers:*"]]} {
    file delete -force $fingertest::work
} else {
    puts "fingers: test files kept in $fingertest::work"
}
