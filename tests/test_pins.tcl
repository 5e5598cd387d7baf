# ==============================================================================
# test_pins.tcl : LEF pin directions against the schematic
# ==============================================================================

source [file join $root lib pins.tcl]
source [file join $root lib check_layout_run.tcl]

# Each test run works in its own folder, removed when every test passed.
namespace eval pintest {
    variable root  $::root
    variable cases [file join $::root tests cases pins]
    variable small [file join $::root tests cases pins pc_small.spice]
    variable work  [file join $::root build tests pins[pid]]
}

proc pintest::case {name} {
    variable cases
    return [file join $cases $name]
}

# problems of pc_buf against one LEF case
proc pintest::buf {lef} {
    variable small
    variable cases
    return [pins::check_files $small [case $lef] pc_buf $cases]
}

# problems of a committed cell's schematic against the LEF at path
proc pintest::cell {cell path} {
    variable root
    return [pins::check_files [file join $root cells $cell $cell.spice] $path $cell $root]
}

# A copy of a committed LEF with the DIRECTION of one pin replaced, written
# to the work folder. Fails unless exactly one line changes.
proc pintest::planted {cell pin from to} {
    variable root
    variable work
    set fd [open [file join $root cells $cell $cell.lef]]
    set text [read $fd]
    close $fd
    set old "  PIN $pin\n    DIRECTION $from ;\n"
    set new "  PIN $pin\n    DIRECTION $to ;\n"
    if {[regexp -all -- [string map {\n \\n} $old] $text] != 1} {
        error "$cell.lef has no single '$pin' PIN with DIRECTION $from"
    }
    file mkdir $work
    set path [file join $work ${cell}_${pin}_$to.lef]
    set fd [open $path w]
    puts -nonewline $fd [string map [list $old $new] $text]
    close $fd
    return $path
}

# exactly one problem, matching pattern
proc pintest::expect_one {problems pattern} {
    if {[llength $problems] != 1} {
        error "want one problem, got [llength $problems]: [join $problems {; }]"
    }
    if {![regexp -- $pattern [lindex $problems 0]]} {
        error "problem '[lindex $problems 0]' does not match '$pattern'"
    }
}

proc pintest::expect_pass {problems} {
    if {[llength $problems]} {
        error "want no problem, got: [join $problems {; }]"
    }
}

# ------------------------------------------------------------------------------
# Committed cells
# ------------------------------------------------------------------------------

testlib::test "pins: committed LEFs of ltg_dcell, ltg_ring and ltg_ring7 pass" {
    foreach cell {ltg_dcell ltg_ring ltg_ring7} {
        set problems [pintest::cell $cell [file join $root cells $cell $cell.lef]]
        if {[llength $problems]} {
            error "$cell: [join $problems {; }]"
        }
    }
}

testlib::test "pins: ltg_ring derives its phases as outputs and its controls as inputs" {
    set derived [pins::derive [file join $root cells ltg_ring ltg_ring.spice] ltg_ring $root]
    testlib::expect "ports" [llength $derived] 36
    set directions [dict create]
    foreach entry $derived {
        dict set directions [lindex $entry 0] [lindex $entry 1]
    }
    foreach port {P1 P15 N1 N15} {
        testlib::expect $port [dict get $directions $port] OUTPUT
    }
    foreach port {VBN VBP EN ENB} {
        testlib::expect $port [dict get $directions $port] INPUT
    }
    testlib::expect "VDDA" [dict get $directions VDDA] INOUT
    testlib::expect "VSS"  [dict get $directions VSS] INOUT
}

testlib::test "pins: ltg_ring with P1 planted as INPUT fails naming P1" {
    set path [pintest::planted ltg_ring P1 OUTPUT INPUT]
    pintest::expect_one [pintest::cell ltg_ring $path] \
        {^pin P1: LEF says INPUT, schematic gives OUTPUT \(drains of x1_XMP2, x1_XMN2, }
}

testlib::test "pins: ltg_dcell with input INP planted as OUTPUT fails naming INP" {
    set path [pintest::planted ltg_dcell INP INPUT OUTPUT]
    pintest::expect_one [pintest::cell ltg_dcell $path] \
        {^pin INP: LEF says OUTPUT, schematic gives INPUT \(gates only, of XMP1, XMN1\)$}
}

# ------------------------------------------------------------------------------
# Small cell
# ------------------------------------------------------------------------------

testlib::test "pins: small cell with every pin as derived passes" {
    pintest::expect_pass [pintest::buf pc_buf.lef]
}

testlib::test "pins: a PIN without USE is read as SIGNAL and passes" {
    pintest::expect_pass [pintest::buf pc_buf_no_use.lef]
}

testlib::test "pins: an output marked INPUT and an input marked OUTPUT fail" {
    pintest::expect_one [pintest::buf pc_buf_out_input.lef] \
        {^pin OUT: LEF says INPUT, schematic gives OUTPUT \(drains of XMP, XMN\)$}
    pintest::expect_one [pintest::buf pc_buf_in_output.lef] \
        {^pin IN: LEF says OUTPUT, schematic gives INPUT \(gates only, of XMP, XMN\)$}
}

testlib::test "pins: a port on a source only is an output" {
    set derived [pins::derive $pintest::small pc_follower $pintest::cases]
    testlib::expect "OUT" [lrange [lindex $derived 1] 0 1] {OUT OUTPUT}
    testlib::expect "evidence" [lindex $derived 1 3] {drains of XMB and sources of XMF}
}

testlib::test "pins: wrong rail direction and wrong uses fail" {
    set problems [pintest::buf pc_buf_uses.lef]
    testlib::expect "count" [llength $problems] 3
    testlib::expect "OUT" [lindex $problems 0] \
        "pin OUT: LEF says USE POWER, schematic gives USE SIGNAL or ANALOG (drains of XMP, XMN)"
    testlib::expect "VDDA" [lindex $problems 1] \
        "pin VDDA: LEF says USE GROUND, schematic gives USE POWER (power rail VDDA)"
    testlib::expect "VSS" [lindex $problems 2] \
        "pin VSS: LEF says INPUT, schematic gives INOUT (ground rail VSS)"
}

testlib::test "pins: a LEF missing a pin and one with an extra pin fail" {
    pintest::expect_one [pintest::buf pc_buf_missing.lef] \
        {^pin EN: schematic port has no PIN in the LEF$}
    pintest::expect_one [pintest::buf pc_buf_extra.lef] \
        {^pin SPARE: LEF PIN is no port of the schematic$}
}

# the pins of pc_buf.lef, given to ports of other small subckts
proc pintest::lef_of {ports} {
    set lef [dict create]
    foreach port $ports {
        switch -- $port {
            VDDA    { dict set lef $port {INOUT POWER} }
            VSS     { dict set lef $port {INOUT GROUND} }
            OUT     { dict set lef $port {OUTPUT SIGNAL} }
            default { dict set lef $port {INPUT SIGNAL} }
        }
    }
    return $lef
}

testlib::test "pins: a port that no device touches fails" {
    set derived [pins::derive $pintest::small pc_loose $pintest::cases]
    pintest::expect_one [pins::compare $derived [pintest::lef_of {IN OUT SPARE VDDA VSS}]] \
        {^pin SPARE: direction cannot be derived \(no device touches it\)$}
}

testlib::test "pins: a port only on bulk terminals fails" {
    set derived [pins::derive $pintest::small pc_bulk $pintest::cases]
    pintest::expect_one [pins::compare $derived [pintest::lef_of {IN OUT BODY VDDA VSS}]] \
        {^pin BODY: direction cannot be derived \(only on bulk terminals, of XMN\)$}
}

testlib::test "pins: a port listed twice and a device that is no MOS device fail" {
    set cases $pintest::cases
    testlib::expect_error "twice" {port in of pc_twice is listed twice} {
        pins::derive $pintest::small pc_twice $cases
    }
    testlib::expect_error "varactor" {device XC \(sky130_fd_pr__cap_var_hvt\) is no MOS device} {
        pins::derive $pintest::small pc_varactor $cases
    }
    pintest::expect_one [pins::check_files $pintest::small [pintest::case pc_buf.lef] \
        pc_varactor $cases] {is no MOS device}
}

# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

testlib::test "pins: garbled LEFs fail with a reason" {
    foreach {name pattern} {
        pc_buf_no_end.lef         {PIN OUT has no END \(found 'PIN' at }
        pc_buf_no_macro.lef       {unparsed statement 'CLASS' outside the MACRO}
        pc_buf_other_macro.lef    {MACRO pc_other, not pc_buf}
        pc_buf_bad_direction.lef  {unknown direction 'SIDEWAYS' of PIN OUT}
        pc_buf_unparsed.lef       {unparsed statement 'CAPACITANCE' in PIN IN}
        pc_buf_two_directions.lef {PIN OUT has 2 DIRECTION statements, not 1}
        pc_buf_no_direction.lef   {PIN EN has 0 DIRECTION statements, not 1}
        pc_buf_no_semicolon.lef   {statement 'SIZE 4.600 BY 2.720' has no ';' before 'PIN'}
    } {
        set path [pintest::case $name]
        testlib::expect_error $name $pattern {pins::read_lef $path pc_buf}
        pintest::expect_one [pintest::buf $name] "^[string map {. \\.} $path]:\[0-9\]+: .*$pattern"
    }
}

testlib::test "pins: a missing LEF and a missing schematic fail" {
    set none [pintest::case no_such.lef]
    pintest::expect_one [pins::check_files $pintest::small $none pc_buf $pintest::cases] \
        {^cannot read LEF '.*no_such.lef'$}
    pintest::expect_one [pins::check_files [pintest::case no_such.spice] \
        [pintest::case pc_buf.lef] pc_buf $pintest::cases] {^cannot read '.*no_such.spice'$}
}

testlib::test "pins: a tree without a built LEF fails" {
    set tree [file join $pintest::work tree]
    file mkdir [file join $tree cells pc_buf]
    file copy -force $pintest::small [file join $tree cells pc_buf pc_buf.spice]
    pintest::expect_one [pins::check $tree pc_buf] \
        "^cannot read LEF '[string map {. \\.} [file join $tree build lef pc_buf.lef]]'$"
}

# ------------------------------------------------------------------------------
# Built views and the layout check run
# ------------------------------------------------------------------------------

testlib::test "pins: built LEFs of ltg_dcell, ltg_ring and ltg_ring7 pass" {
    foreach cell {ltg_dcell ltg_ring ltg_ring7} {
        set lef [file join $root build lef $cell.lef]
        if {![file exists $lef]} {
            error "$lef is not built (run make views)"
        }
        set problems [pins::check $root $cell]
        if {[llength $problems]} {
            error "$cell: [join $problems {; }]"
        }
    }
}

testlib::test "pins: check-layout fails a cell on its pins when the other checks pass" {
    set mag [file join $root build mag ltg_dcell.mag]
    if {![file exists $mag]} {
        error "$mag is not built (run make layout)"
    }
    set base [file join $pintest::work check]
    set no_fingers [list apply {{cell} {return {}}}]
    set planted [pintest::planted ltg_dcell OUTP OUTPUT INPUT]
    set failing [list apply {{root lef cell} {
        pins::check_files [file join $root cells $cell $cell.spice] $lef $cell $root
    }} $root $planted]
    lassign [checkrun::check_all $mag $no_fingers $base $failing] verdict reasons
    testlib::expect "verdict" $verdict fail
    testlib::expect "one reason" [llength $reasons] 1
    testlib::expect "OUTP named" [string match \
        "pin: pin OUTP: LEF says INPUT, schematic gives OUTPUT (drains of *" \
        [lindex $reasons 0]] 1

    # the default step reads the built LEF
    lassign [checkrun::check_all $mag $no_fingers $base] verdict reasons
    testlib::expect "default step" [list $verdict $reasons] {pass {}}

    # a pin step that raises an error fails the cell too
    lassign [checkrun::check_all $mag $no_fingers $base {error "no step"}] verdict reasons
    testlib::expect "error reason" [list $verdict $reasons] {fail {{pin: no step}}}
}

# ------------------------------------------------------------------------------
# Clean-up
# ------------------------------------------------------------------------------

if {![llength [lsearch -all -glob $testlib::failed "pins:*"]]} {
    file delete -force $pintest::work
} else {
    puts "pins: test files kept in $pintest::work"
}
