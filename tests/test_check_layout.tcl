# ==============================================================================
# test_check_layout.tcl : layout check arithmetic, readers and verdicts
# ==============================================================================

source [file join $root lib check_layout.tcl]
source [file join $root lib check_layout_run.tcl]

# Each test run works in its own folder, so that two runs at once do not
# delete each other's cases. The folder is removed when every test passed.
namespace eval cltest {
    variable root     $::root
    variable work     [file join $::root build check tests run[pid]]
    variable cases    [file join $work cases]
    variable runs     [file join $work runs]
    variable dcell    [file join $::root build mag ltg_dcell.mag]
    variable chosen   [dict create]
    variable drawn    0
}

# Runs a Magic script in dir and returns its log. An error of the run, or a
# result file that is not written, fails the caller.
proc cltest::magic {dir name body} {
    file mkdir $dir
    set script [file join $dir $name.tcl]
    set fd [open $script w]
    puts $fd $body
    puts $fd "quit -noprompt"
    close $fd
    set old [pwd]
    cd $dir
    set status [catch {
        exec timeout 300 magic -dnull -noconsole -rcfile [checkrun::magicrc] \
            $script < /dev/null > [file join $dir $name.log] 2>@1
    } message]
    cd $old
    if {$status} {
        error "magic run $name failed: $message"
    }
}

# The small test cell and its faulty copies, drawn once.
proc cltest::small_cases {} {
    variable root
    variable cases
    variable chosen
    variable drawn
    if {$drawn} {
        return
    }
    file delete -force $cases
    file mkdir $cases
    magic $cases draw [list set ::outdir $cases]\n[list source \
        [file join $root tests cases check_layout_cell.tcl]]
    if {![file exists [file join $cases cl_small.mag]]} {
        error "test cell cl_small.mag was not drawn"
    }
    magic $cases ties [list set ::outdir $cases]\n[list source \
        [file join $root tests cases check_layout_ties.tcl]]
    mutations cl_small ndelay IN

    # VDDA ties of the n+ ring cut at their mcons
    magic $cases untie [join [list \
        [list load [file join $cases cl_small]] \
        "box 2.62um 6.5um 10.99um 6.67um" \
        "erase mcon" \
        [list save [file join $cases cl_small_untied]]] \n]
    set drawn 1
}

# Faulty copies of one cell: rings deleted and opened, a pin moved by 5 nm,
# a dummy erased and the n-well pushed 10 nm into the keep-out. Names of the
# pin and group picked are kept in chosen.
proc cltest::mutations {cell group pin} {
    variable root
    variable cases
    variable chosen
    set src [file join $cases $cell.mag]
    set out [file join $cases $cell.chosen]
    set body [list set ::outdir $cases]\n
    append body [list source [file join $root lib check_layout.tcl]]\n
    append body [list source [file join $root tests cases check_layout_mutate.tcl]]\n
    append body "set fd \[open [list $out] w\]\n"
    append body [list mutate::noring   $src ${cell}_noring_p p]\n
    append body [list mutate::noring   $src ${cell}_noring_n n]\n
    append body [list mutate::openring $src ${cell}_openring_p p]\n
    append body "puts \$fd \"pin \[[list mutate::pinmove $src ${cell}_pinmove $pin 5]\]\"\n"
    append body "puts \$fd \"group \[[list mutate::nodummy $src ${cell}_nodummy $group]\]\"\n"
    append body "puts \$fd \"side \[[list mutate::nwell $src ${cell}_nwell 1000 10]\]\"\n"
    append body "close \$fd\n"
    magic $cases mutate_$cell $body
    if {![file exists $out]} {
        error "mutations of $cell were not written"
    }
    set fd [open $out]
    foreach line [split [string trim [read $fd]] \n] {
        dict set chosen $cell [lindex $line 0] [lindex $line 1]
    }
    close $fd
}

# The real delay cell, copied under build/ and mutated once.
proc cltest::dcell_cases {} {
    variable cases
    variable dcell
    variable chosen
    if {![file exists $dcell]} {
        error "$dcell is not built (run make layout)"
    }
    if {[dict exists $chosen ltg_dcell]} {
        return
    }
    small_cases
    foreach file [glob -nocomplain -directory [file dirname $dcell] *.mag] {
        file copy -force $file $cases
    }
    mutations ltg_dcell "" ""
}

# A ring strap of the delay cell and a shield strap foot of ltg_ring7 cut,
# in copies under build/.
proc cltest::strap_cases {} {
    variable root
    variable cases
    variable chosen
    dcell_cases
    if {[dict exists $chosen straps]} {
        return
    }
    if {![file exists [file join $cases ltg_ring7.mag]]} {
        error "ltg_ring7.mag is not built (run make layout)"
    }
    set body [list set ::outdir $cases]\n
    append body [list source [file join $root lib check_layout.tcl]]\n
    append body [list source [file join $root tests cases check_layout_mutate.tcl]]\n
    append body [list source [file join $root tests cases check_layout_strap_cut.tcl]]\n
    append body [list cut::ring_strap [file join $cases ltg_dcell.mag] ltg_dcell_strapcut 3]\n
    append body [list cut::shield_foot [file join $cases ltg_ring7.mag] ltg_ring7_nofoot]\n
    magic $cases straps $body
    foreach name {ltg_dcell_strapcut ltg_ring7_nofoot} {
        if {![file exists [file join $cases $name.mag]]} {
            error "strap cut $name was not written"
        }
    }
    dict set chosen straps 1
}

# Two shield straps of ltg_ring7 without their lowest via3, in copies under
# build/: over X7, whose shield stays on VSS through other straps, and over
# X1, whose shield is also cut either side of the strap so that the piece
# under it floats. The first copy is also put in a folder without its
# subcell. Via3 centres are kept in chosen.
proc cltest::via3_cases {} {
    variable root
    variable cases
    variable chosen
    dcell_cases
    if {[dict exists $chosen via3]} {
        return
    }
    set out [file join $cases via3.chosen]
    set body [list set ::outdir $cases]\n
    append body [list source [file join $root lib check_layout.tcl]]\n
    append body [list source [file join $root tests cases check_layout_mutate.tcl]]\n
    append body [list source [file join $root tests cases check_layout_strap_cut.tcl]]\n
    append body [list source [file join $root tests cases check_layout_via3_cut.tcl]]\n
    append body "set fd \[open [list $out] w\]\n"
    foreach {name cut k} {ltg_ring7_novia3 shield_via3 1 ltg_ring7_floating shield_island 0} {
        append body "puts \$fd \"$name \[[list cut::$cut \
            [file join $cases ltg_ring7.mag] $name $k]\]\"\n"
    }
    append body "close \$fd\n"
    magic $cases via3 $body
    if {![file exists $out]} {
        error "via3 cuts of ltg_ring7 were not written"
    }
    set fd [open $out]
    foreach line [split [string trim [read $fd]] \n] {
        dict set chosen via3 [lindex $line 0] [lrange $line 1 2]
    }
    close $fd
    foreach name {ltg_ring7_novia3 ltg_ring7_floating} {
        if {![dict exists $chosen via3 $name] ||
            ![file exists [file join $cases $name.mag]]} {
            error "via3 cut $name was not written"
        }
    }

    set alone [file join $cases alone]
    file mkdir $alone
    file copy -force [file join $cases ltg_ring7_novia3.mag] $alone
}

# The small block with both rails on ring bars, a flat copy of it, and a
# flat copy of ltg_ring7, in copies under build/. The flat copies have the
# same geometry but no subcell instance.
proc cltest::bar_cases {} {
    variable root
    variable cases
    variable chosen
    dcell_cases
    if {[dict exists $chosen bars]} {
        return
    }
    magic $cases bars [list set ::outdir $cases]\n[list source \
        [file join $root tests cases check_layout_bars.tcl]]
    set body [list set ::outdir $cases]\n
    append body [list source [file join $root lib check_layout.tcl]]\n
    append body [list source [file join $root tests cases check_layout_mutate.tcl]]\n
    foreach {src name} {cl_bars cl_bars_flat ltg_ring7 ltg_ring7_flat} {
        append body "lassign \[[list mutate::start [file join $cases $src.mag] $name]\]\
            mag fixed lambda_nm\n"
        append body "[list mutate::finish $name] \$fixed \$lambda_nm\n"
    }
    magic $cases flat $body
    foreach name {cl_bars cl_bars_flat ltg_ring7_flat} {
        if {![file exists [file join $cases $name.mag]]} {
            error "bar case $name was not written"
        }
    }
    dict set chosen bars 1
}

proc cltest::check {name} {
    variable cases
    variable runs
    return [checkrun::check [file join $cases $name.mag] $runs]
}

# verdict must be fail with one reason matching pattern
proc cltest::expect_fail {result pattern} {
    lassign $result verdict reasons
    testlib::expect "verdict" $verdict fail
    foreach reason $reasons {
        if {[regexp -- $pattern $reason]} {
            return
        }
    }
    error "no reason matches '$pattern' in: [join $reasons {; }]"
}

proc cltest::expect_pass {result} {
    lassign $result verdict reasons
    if {$verdict ne "pass"} {
        error "verdict $verdict: [join $reasons {; }]"
    }
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

testlib::test "layout check: on-track test at and one unit past a track" {
    # met1 tracks 170 + k * 340 nm, coordinates doubled
    testlib::expect "track 0"        [checklayout::on_track 340 170 340] 1
    testlib::expect "track 7"        [checklayout::on_track [expr {2 * 2550}] 170 340] 1
    testlib::expect "below track 0"  [checklayout::on_track [expr {2 * -170}] 170 340] 1
    testlib::expect "5 nm past"      [checklayout::on_track [expr {2 * 2555}] 170 340] 0
    testlib::expect "5 nm short"     [checklayout::on_track [expr {2 * 2545}] 170 340] 0
    testlib::expect "1 nm past"      [checklayout::on_track [expr {2 * 2551}] 170 340] 0
    testlib::expect "half nm past"   [checklayout::on_track [expr {2 * 2550 + 1}] 170 340] 0
    testlib::expect_error "zero pitch" {positive} {checklayout::on_track 0 0 0}
}

testlib::test "layout check: row and site multiples at and one unit past" {
    testlib::expect "two rows"       [checklayout::is_multiple 5440 2720] 1
    testlib::expect "5 nm over"      [checklayout::is_multiple 5445 2720] 0
    testlib::expect "5 nm under"     [checklayout::is_multiple 5435 2720] 0
    testlib::expect "30 sites"       [checklayout::is_multiple 13800 460] 1
    testlib::expect "1 nm over"      [checklayout::is_multiple 13801 460] 0
    testlib::expect "empty"          [checklayout::is_multiple 0 460] 0
    set tech {site_w 460 row_h 2720}
    testlib::expect "size ok"        [checklayout::check_size {0 0 13800 5440} $tech] {}
    set problems [checklayout::check_size {0 0 13805 5435} $tech]
    testlib::expect "two problems"   [llength $problems] 2
    testlib::expect "height named"   [regexp {height 5.435} [lindex $problems 0]] 1
    testlib::expect "width named"    [regexp {width 13.805} [lindex $problems 1]] 1
}

testlib::test "layout check: keep-out at and 5 nm inside the margin" {
    set cell {0 0 13800 8160}
    testlib::expect "at margin" [checklayout::keepout_breaches {1000 1000 12800 7160} $cell 1000] {}
    testlib::expect "left"   [checklayout::keepout_breaches {995 1000 12800 7160} $cell 1000] {{left 995}}
    testlib::expect "bottom" [checklayout::keepout_breaches {1000 995 12800 7160} $cell 1000] {{bottom 995}}
    testlib::expect "right"  [checklayout::keepout_breaches {1000 1000 12805 7160} $cell 1000] {{right 995}}
    testlib::expect "top"    [checklayout::keepout_breaches {1000 1000 12800 7170} $cell 1000] {{top 990}}
    set problems [checklayout::check_keepout nwell {{1000 1000 12800 7170}} $cell 1000]
    testlib::expect "message" [regexp {nwell .* 0.990 um from the top edge} $problems] 1
}

# ------------------------------------------------------------------------------
# Flood fill
# ------------------------------------------------------------------------------

# ring of four bars of width w around the square x1..x2, y1..y2
proc cltest::ring {x1 y1 x2 y2 w} {
    return [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
}

testlib::test "layout check: flood fill on a closed and an open ring" {
    set closed [cltest::ring 0 0 100 100 10]
    testlib::expect "closed"      [checklayout::enclosed $closed {40 40 60 60}] 1
    testlib::expect "touching"    [checklayout::enclosed $closed {10 10 90 90}] 1

    # a 1-unit gap in the left bar
    set open [list {0 0 100 10} {0 90 100 100} {0 10 10 50} {0 51 10 90} {90 0 100 100}]
    testlib::expect "1-unit gap"  [checklayout::enclosed $open {40 40 60 60}] 0

    # bar pieces that only abut still close the ring
    set abut [list {0 0 100 10} {0 90 100 100} {0 10 10 50} {0 50 10 90} {90 0 100 100}]
    testlib::expect "abutting"    [checklayout::enclosed $abut {40 40 60 60}] 1

    testlib::expect "outside"     [checklayout::enclosed $closed {120 40 130 60}] 0
    testlib::expect "across bar"  [checklayout::enclosed $closed {80 40 120 60}] 0
    testlib::expect "no walls"    [checklayout::enclosed {} {40 40 60 60}] 0

    # a device between two nested rings is inside the outer one
    set nested [concat $closed [cltest::ring 30 30 70 70 5]]
    testlib::expect "between"     [checklayout::enclosed $nested {15 15 25 25}] 1
}

testlib::test "layout check: each ring is filled on its own grid" {
    set left  [cltest::ring 0 0 100 100 10]
    set right [cltest::ring 200 0 300 100 10]
    set walls [concat $left $right]
    set devices [checklayout::clusters {{40 40 60 60} {240 40 260 60} {140 40 160 60}}]
    set open [checklayout::not_enclosed $devices $walls]
    testlib::expect "one open" [llength $open] 1
    testlib::expect "the middle one" [lindex $open 0 0] {140 40 160 60}
    set open [checklayout::not_enclosed [lreverse $devices] [lreverse $walls]]
    testlib::expect "reversed" [lindex $open 0 0] {140 40 160 60}

    # two U halves that only meet at a corner point close the ring
    set halves [list {0 0 50 10} {0 0 10 100} {0 90 50 100} \
                     {50 100 100 110} {90 -10 100 100} {50 -10 100 0}]
    testlib::expect "corner joint" [llength [checklayout::clusters $halves 0]] 1

    # device rectangles that share an edge are one device
    set parts {{0 0 10 10} {10 0 20 10} {30 0 40 10}}
    testlib::expect "device parts" [llength [checklayout::clusters $parts]] 2
    testlib::expect "device parts reversed" \
        [llength [checklayout::clusters [lreverse $parts]]] 2
}

testlib::test "layout check: ring problems name the ring and the tie" {
    set devices {{40 40 60 60}}
    set ring [cltest::ring 0 0 100 100 10]
    testlib::expect "tied ring" [checklayout::check_rings NMOS $devices $ring $ring VSS p+] {}
    set problems [checklayout::check_rings NMOS $devices {} $ring VSS p+]
    testlib::expect "untied" [regexp {inside a p\+ ring that is not tied to VSS} $problems] 1
    set problems [checklayout::check_rings PMOS $devices {} {} VDDA n+]
    testlib::expect "missing" [regexp {PMOS device at \(0.040,0.040\) not inside a closed n\+ ring tied to VDDA} $problems] 1
}

# ------------------------------------------------------------------------------
# Row ends
# ------------------------------------------------------------------------------

testlib::test "layout check: row ends with unequal positions in both orders" {
    # {name x1 y1 x2 y2 dummy}; row 1 at y 0, row 2 at y 500 with a taller
    # middle device that starts lower but overlaps the row
    set row1 {{a 0 0 50 40 1} {b 100 0 160 40 0} {c 200 0 250 40 1}}
    set row2 {{d 0 500 50 540 1} {e 90 480 150 560 0} {f 210 500 260 540 0}}
    set devices [concat $row1 $row2]
    set forward [checklayout::group_ends $devices]
    set backward [checklayout::group_ends [lreverse $devices]]
    testlib::expect "one problem"   [llength $forward] 1
    testlib::expect "right of row 2" [lrange [lindex $forward 0] 0 2] {1 right f}
    testlib::expect "same reversed" $backward $forward

    # left end missing, positions one unit apart
    set row {{g 101 0 150 40 1} {h 100 0 149 40 0} {k 300 0 350 40 1}}
    set problems [checklayout::group_ends $row]
    testlib::expect "left by one unit" [lrange [lindex $problems 0] 0 2] {0 left h}
    testlib::expect "reversed" [checklayout::group_ends [lreverse $row]] $problems

    # a single device that is not a dummy fails at both ends
    testlib::expect "single" [llength [checklayout::group_ends {{m 0 0 10 10 0}}]] 2
    testlib::expect "clean" [checklayout::group_ends $row1] {}
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

proc cltest::write {name text} {
    variable runs
    file mkdir $runs
    set path [file join $runs $name]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

testlib::test "layout check: .mag reader takes labels, ports and magscale" {
    set path [cltest::write ok.mag [join {
        magic "tech sky130A" "magscale 1 2" "timestamp 0"
        "<< metal1 >>" "rect 0 0 10 20"
        "<< labels >>"
        "flabel metal1 s 0 0 10 20 0 FreeSans 340 0 0 0 IN"
        "port 1 nsew signal input"
        "rlabel comment 0 0 100 100 0 group:pair"
        "rlabel comment s 0 0 0 0 4 inv_1"
        "<< properties >>" "string FIXED_BBOX 0 0 92 544"
        "<< end >>"} \n]\n]
    set mag [checklayout::mag_nm [checklayout::read_mag $path] 10]
    testlib::expect "unit"   [dict get $mag unit_nm] 5
    testlib::expect "rect"   [dict get $mag paint metal1] {{0 0 50 100}}
    testlib::expect "pin"    [lindex [dict get $mag labels] 0] {IN metal1 {0 0 50 100} 1}
    testlib::expect "group"  [lindex [dict get $mag labels] 1] {group:pair comment {0 0 500 500} 0}
    testlib::expect "sticky" [lindex [dict get $mag labels] 2] {inv_1 comment {0 0 0 0} 0}
    testlib::expect "bbox"   [dict get $mag props FIXED_BBOX] {0 0 92 544}
}

testlib::test "layout check: .mag reader refuses garbled, truncated and missing files" {
    set base {magic "tech sky130A" "<< metal1 >>" "rect 0 0 10 20"}
    set bad [cltest::write garbled.mag [join [concat $base {"rect 0 0 zz 10" "<< end >>"}] \n]]
    testlib::expect_error "garbled" {cannot read} {checklayout::read_mag $bad}
    set bad [cltest::write unknown.mag [join [concat $base {"foo bar" "<< end >>"}] \n]]
    testlib::expect_error "unknown" {cannot read} {checklayout::read_mag $bad}
    set bad [cltest::write truncated.mag [join $base \n]]
    testlib::expect_error "truncated" {truncated} {checklayout::read_mag $bad}
    set bad [cltest::write header.mag [join [concat {notmagic} [lrange $base 1 end] {"<< end >>"}] \n]]
    testlib::expect_error "header" {first line} {checklayout::read_mag $bad}
    set bad [cltest::write binary.mag "magic\n\x00\x01\x02"]
    testlib::expect_error "binary" {binary} {checklayout::read_mag $bad}
    testlib::expect_error "missing" {missing} {checklayout::read_mag [file join $cltest::runs none.mag]}
}

testlib::test "layout check: .ext reader finds gates and refuses unknown lines" {
    set path [cltest::write ok.ext [join {
        "timestamp 0" "version 8.3" "tech sky130A" "style ngspice()"
        "scale 1000 1 500000"
        {node "VSS" 0 0 0 0 m1 0 0}
        {equiv "VSS" "GND"}
        {device msubckt sky130_fd_pr__nfet_g5v0d10v5 800 460 801 461 l=100 w=84 "VSS" "GND" 200 0 "a" 84 0 "b" 84 0}
        {device msubckt sky130_fd_pr__nfet_g5v0d10v5 1120 460 1121 461 l=100 w=84 "VSS" "g1" 200 0 "b" 84 0 "c" 84 0}
    } \n]\n]
    set ext [checklayout::read_ext $path]
    set devices [dict get $ext devices]
    testlib::expect "count" [llength $devices] 2
    testlib::expect "first" [lindex $devices 0] {sky130_fd_pr__nfet_g5v0d10v5 800 460 GND}
    testlib::expect "equiv" [checklayout::same_node $ext GND VSS] 1
    testlib::expect "other" [checklayout::same_node $ext g1 VSS] 0
    set bad [cltest::write bad.ext "timestamp 0\nsomething new 1 2\n"]
    testlib::expect_error "unknown line" {unknown line} {checklayout::read_ext $bad}
    set bad [cltest::write short.ext "device msubckt m 1 2\n"]
    testlib::expect_error "short device" {cannot read} {checklayout::read_ext $bad}
}

testlib::test "layout check: verdict and Magic log readers fail on the unexpected" {
    set ok [cltest::write v1.txt "cell a\nverdict pass\n"]
    testlib::expect "pass" [checkrun::read_verdict $ok a] {pass {}}
    set bad [cltest::write v2.txt "cell a\nfail ring: x\nverdict pass\n"]
    testlib::expect "pass with reasons" [lindex [checkrun::read_verdict $bad a] 0] fail
    set bad [cltest::write v3.txt "cell a\nsomething\nverdict pass\n"]
    testlib::expect "unparsed" [lindex [checkrun::read_verdict $bad a] 0] fail
    set bad [cltest::write v4.txt "cell a\n"]
    testlib::expect "no verdict" [lindex [checkrun::read_verdict $bad a] 0] fail
    testlib::expect "wrong cell" [lindex [checkrun::read_verdict $ok b] 0] fail
    testlib::expect "missing" [lindex [checkrun::read_verdict [file join $cltest::runs none] a] 0] fail
    set log "Loading x\nMagic error: writing out-of-date timestamp for __SELECT__.\nFile x contained format error\n"
    testlib::expect "alarms" [checkrun::log_alarms $log] {{File x contained format error}}
}

testlib::test "layout check: pins on and off tracks, rails at the edges" {
    set tech {met1 {direction horizontal pitch 340 offset 170}
              met2 {direction vertical pitch 460 offset 230}}
    set cell {0 0 13800 5440}
    set rails {{0 0 13800 340} {0 5100 13800 5440}}
    set labels {
        {VSS metal1 {0 0 13800 340} 3}
        {VDDA metal1 {0 5100 13800 5440} 4}
        {A metal1 {100 2480 300 2620} 1}
        {B metal2 {6140 100 6280 300} 2}
        {note metal1 {0 0 5 5} 0}
    }
    testlib::expect "clean" [checklayout::check_pins $labels $tech $cell $rails] {}

    # std-cell rails centred on the edges are accepted
    set edge {{0 -240 13800 240} {0 5200 13800 5680}}
    set onedge [lreplace $labels 0 1 {VSS metal1 {0 -240 13800 240} 3} \
        {VDDA metal1 {0 5200 13800 5680} 4}]
    testlib::expect "edge rails" [checklayout::check_pins $onedge $tech $cell $edge] {}

    # 5 nm off, a wrong layer, a short rail, no VDDA
    set moved [lreplace $labels 2 3 {A metal1 {100 2485 300 2625} 1} \
        {B metal2 {6145 100 6285 300} 2}]
    set problems [checklayout::check_pins $moved $tech $cell $rails]
    testlib::expect "two off" [llength $problems] 2
    testlib::expect "A named" [regexp {^pin: A at .* met1 track} [lindex $problems 0]] 1
    testlib::expect "B named" [regexp {^pin: B at .* met2 track} [lindex $problems 1]] 1
    set problems [checklayout::check_pins [lreplace $labels 2 2 {A li1 {0 0 1 1} 1}] \
        $tech $cell $rails]
    testlib::expect "layer" [regexp {A is on li1} $problems] 1
    set short {{0 0 13700 340} {0 5100 13800 5440}}
    set problems [checklayout::check_pins $labels $tech $cell $short]
    testlib::expect "short rail" [regexp {rail VSS .* does not span} $problems] 1
    set problems [checklayout::check_pins [lrange $labels 0 0] $tech $cell $rails]
    testlib::expect "no VDDA" [regexp {no VDDA rail pin} $problems] 1
}

# ------------------------------------------------------------------------------
# Rails on ring bars
# ------------------------------------------------------------------------------

# p+ ring of a ring block whose bottom bar runs from 1000 to 9000 under a VSS
# rail. Its top and side bars run from left to right, and the side bars
# stand on the bottom bar, so that the ring may reach past that bar's ends.
proc cltest::bar_ring {left right} {
    return [list \
        {1000 1185 9000 1415} \
        [list $left 2770 $right 3000] \
        [list $left 1415 [expr {$left + 230}] 3000] \
        [list [expr {$right - 230}] 1415 $right 3000]]
}

# ring block pins, VSS on the p+ bar
proc cltest::bar_pins {} {
    return [dict create \
        tech   {met1 {direction horizontal pitch 340 offset 170}
                met2 {direction vertical pitch 460 offset 230}} \
        cell   {0 0 10000 5440} \
        met1   {{0 1120 10000 1480} {0 5100 10000 5440}} \
        labels {{VSS metal1 {0 1120 10000 1260} 1} {VDDA metal1 {0 5100 10000 5440} 2}}]
}

testlib::test "layout check: rail on a ring bar at and 5 nm short of the ring's ends" {
    set pins  [cltest::bar_pins]
    set rail  {0 1120 10000 1260}
    set met1  [dict get $pins met1]
    set whole [cltest::bar_ring 1000 9000]
    testlib::expect "whole length" [checklayout::on_ring_bar $rail $whole $met1] 1
    testlib::expect "right end"    [checklayout::on_ring_bar $rail [cltest::bar_ring 1000 9005] $met1] 0
    testlib::expect "left end"     [checklayout::on_ring_bar $rail [cltest::bar_ring 995 9000] $met1] 0

    # met1 at and 5 nm short of the ends
    testlib::expect "met1 at the ends" [checklayout::on_ring_bar $rail $whole {{1000 1120 9000 1480}}] 1
    testlib::expect "met1 short right" [checklayout::on_ring_bar $rail $whole {{1000 1120 8995 1480}}] 0
    testlib::expect "met1 short left"  [checklayout::on_ring_bar $rail $whole {{1005 1120 9000 1480}}] 0

    dict with pins {
        testlib::expect "pins clean" [checklayout::check_pins $labels $tech $cell $met1 \
            [dict create VSS $whole]] {}
        set problems [checklayout::check_pins $labels $tech $cell $met1 \
            [dict create VSS [cltest::bar_ring 1000 9005]]]
    }
    testlib::expect "pins short bar" $problems [list "pin: rail VSS at (5.000,1.190) does not\
        reach the bottom or top cell edge, nor lie on a bar of its ring"]
}

testlib::test "layout check: rail over a ring's inside, or with no bars given, fails" {
    set pins [cltest::bar_pins]
    set ring [cltest::bar_ring 1000 9000]
    dict with pins {
        set inside [lreplace $labels 0 0 {VSS metal1 {0 2140 10000 2280} 1}]
        set problems [checklayout::check_pins $inside $tech $cell \
            [concat $met1 {{0 2140 10000 2280}}] [dict create VSS $ring]]
        testlib::expect "inside" $problems [list "pin: rail VSS at (5.000,2.210) does not\
            reach the bottom or top cell edge, nor lie on a bar of its ring"]

        set problems [checklayout::check_pins $labels $tech $cell $met1]
        testlib::expect "no bars" $problems [list "pin: rail VSS at (5.000,1.190) does not\
            reach the bottom or top cell edge, nor lie on a bar of its ring"]
        set problems [checklayout::check_pins $labels $tech $cell $met1 [dict create VDDA $ring]]
        testlib::expect "other rail's bars" [llength $problems] 1
    }
}

testlib::test "layout check: rail on an inner ring's bar, the rings in both orders" {
    set inner [cltest::ring 1000 1185 9000 3000 230]
    set outer [cltest::ring 500 500 9500 3500 230]
    set rail  {0 1120 10000 1260}
    set met1  {{0 1120 10000 1480}}
    testlib::expect "inner first" [checklayout::on_ring_bar $rail [concat $inner $outer] $met1] 1
    testlib::expect "outer first" [checklayout::on_ring_bar $rail [concat $outer $inner] $met1] 1
}

testlib::test "layout check: rail on a ring bar refuses garbled rectangles" {
    set pins [cltest::bar_pins]
    set ring [cltest::bar_ring 1000 9000]
    dict with pins {
        foreach {name bar} {
            "bar top"   {1000 1185 9000 14l5}
            "bar right" {1000 1185 9OOO 1415}
            "bar short" {1000 1185 9000}
        } {
            testlib::expect_error $name {garbled rectangle} {
                checklayout::check_pins $labels $tech $cell $met1 \
                    [dict create VSS [lreplace $ring 0 0 $bar]]
            }
        }
        set garbled [lreplace $met1 0 0 {0 1120 1OOOO 1480}]
        testlib::expect_error "met1 right" {garbled rectangle} {
            checklayout::on_ring_bar {0 1120 10000 1260} $ring $garbled
        }
        testlib::expect "met1 right in the pins" [checklayout::check_pins $labels $tech \
            $cell $garbled [dict create VSS $ring]] \
            {{pin: rail VSS at (5.000,1.190) has no met1 under its label}}
    }
}

# Net of a VSS rail on the bottom bar of a ring around 1000..9000,
# 1185..3000, with mcons on the bar at xs and the bars as its li1.
proc cltest::bar_net {xs} {
    set ring [cltest::ring 1000 1185 9000 3000 230]
    set contacts {}
    foreach x $xs {
        lappend contacts [list [expr {$x - 85}] 1215 [expr {$x + 85}] 1385]
    }
    return [dict create paint [dict create metal1 {{0 1120 10000 1480}} \
        locali $ring viali $contacts mvpsubdiff $ring]]
}

testlib::test "layout check: rail on its ring strapped along the bar at and 5 nm past the reach" {
    set ring  [cltest::ring 1000 1185 9000 3000 230]
    set rails {{0 1120 10000 1260}}
    testlib::expect "every 2 um" [checklayout::check_straps p+ VSS $ring $rails \
        [cltest::bar_net {1200 3200 5200 7200 8800}] 2000] {}
    testlib::expect "4.00 um apart" [checklayout::check_straps p+ VSS $ring $rails \
        [cltest::bar_net {1200 5200 9000}] 2000] {}
    set problems [checklayout::check_straps p+ VSS $ring $rails \
        [cltest::bar_net {1200 5210 9000}] 2000]
    testlib::expect "4.01 um apart" $problems [list "strap: p+ ring at (1.000,1.185) has a\
        point of its bottom side 2.005 um from its nearest strap to VSS (between the\
        straps at x 1.200 and 5.210 um), over the 2.000 um limit"]

    # second rail below, without straps
    set net [cltest::bar_net {1200 5200 9000}]
    set both [list {0 0 10000 340} {0 1120 10000 1260}]
    testlib::expect "rail below first" [checklayout::check_straps p+ VSS $ring $both $net 2000] {}
    testlib::expect "rail below last" [checklayout::check_straps p+ VSS $ring \
        [lreverse $both] $net 2000] {}

    # side named by the rail's half
    set bare [cltest::bar_net {}]
    testlib::expect "bottom side" [regexp {of its bottom side 8.000 um} \
        [checklayout::check_straps p+ VSS $ring $rails $bare 2000]] 1
    testlib::expect "top side" [regexp {of its top side 8.000 um} \
        [checklayout::check_straps p+ VSS $ring {{0 2800 10000 2940}} $bare 2000]] 1
}

testlib::test "layout check: rail on its ring missing or garbled fails" {
    set ring [cltest::ring 1000 1185 9000 3000 230]
    set net  [cltest::bar_net {1200 5200 9000}]
    set problems [checklayout::check_straps p+ VSS $ring {} $net 2000]
    testlib::expect "no rail" $problems [list "strap: p+ ring at (1.000,1.185) has no VSS\
        rail pin below or above it"]
    testlib::expect_error "garbled rail" {non-numeric|expected} {
        checklayout::check_straps p+ VSS $ring {{0 1120 10000 12B0}} $net 2000
    }
}

testlib::test "layout check: a rail on a bar of the other rail's ring fails" {
    set pins [cltest::bar_pins]
    set ring [cltest::bar_ring 1000 9000]
    dict with pins {
        # VDDA moved onto the bar, with the bars that a block gives VSS only
        set moved [list {VSS metal1 {0 0 10000 340} 1} {VDDA metal1 {0 1120 10000 1260} 2}]
        set problems [checklayout::check_pins $moved $tech $cell \
            {{0 0 10000 340} {0 1120 10000 1480}} [dict create VSS $ring]]
    }
    testlib::expect "VDDA on the bar" $problems [list "pin: rail VDDA at (5.000,1.190)\
        does not reach the bottom or top cell edge, nor lie on a bar of its ring"]
}

# ------------------------------------------------------------------------------
# Outline at edges that no rail marks
# ------------------------------------------------------------------------------

namespace eval cltest {
    variable grid {site_w 460 row_h 2720}
}

# outline problem for one gap, as check_outline words it
proc cltest::outline {gap side step} {
    return "outline: the nearest n-well or HVI is $gap um from the $side edge,\
        a whole $step or more beyond the 1.000 um keep-out"
}

testlib::test "layout check: outline gap at and 5 nm under the keep-out plus a step" {
    set cell {0 0 20000 16320}
    foreach {side at under step gap} {
        bottom {2000 3720 18000 12000}  {2000 3715 18000 12000}  row   3.720
        top    {2000 4000 18000 12600}  {2000 4000 18000 12605}  row   3.720
        left   {1460 4000 18000 12000}  {1455 4000 18000 12000}  site  1.460
        right  {2000 4000 18540 12000}  {2000 4000 18545 12000}  site  1.460
    } {
        testlib::expect "$side at" [checklayout::check_outline $cell [list $at] \
            $cltest::grid 1000 $side] [list [cltest::outline $gap $side $step]]
        testlib::expect "$side under" [checklayout::check_outline $cell [list $under] \
            $cltest::grid 1000 $side] {}
    }
}

testlib::test "layout check: outline judges only the listed sides, and no wells at all" {
    set cell  {0 0 20000 16320}
    set wells {{5000 5000 15000 11000}}
    testlib::expect "none listed" [checklayout::check_outline $cell $wells \
        $cltest::grid 1000 {}] {}
    testlib::expect "bottom only" [checklayout::check_outline $cell $wells \
        $cltest::grid 1000 bottom] [list [cltest::outline 5.000 bottom row]]
    testlib::expect "sides only" [checklayout::check_outline $cell $wells \
        $cltest::grid 1000 {left right}] \
        [list [cltest::outline 5.000 left site] [cltest::outline 5.000 right site]]
    testlib::expect "no wells" [checklayout::check_outline $cell {} \
        $cltest::grid 1000 {left bottom right top}] {}
}

testlib::test "layout check: outline gaps unequal at bottom and top, the wells in both orders" {
    set cell {0 0 20000 16320}

    # bottom 3.720 um, top 3.715 um, then the other way round
    set low  {2000 3720 8000 6000}
    set high {9000 8000 15000 12605}
    foreach wells [list [list $low $high] [list $high $low]] {
        testlib::expect "bottom far" [checklayout::check_outline $cell $wells \
            $cltest::grid 1000 {bottom top}] [list [cltest::outline 3.720 bottom row]]
    }
    set low  {2000 3715 8000 6000}
    set high {9000 8000 15000 12600}
    foreach wells [list [list $low $high] [list $high $low]] {
        testlib::expect "top far" [checklayout::check_outline $cell $wells \
            $cltest::grid 1000 {bottom top}] [list [cltest::outline 3.720 top row]]
    }

    # the nearer of two wells at the bottom counts
    set far  {2000 3720 8000 6000}
    set near {9000 3715 15000 6000}
    foreach wells [list [list $far $near] [list $near $far]] {
        testlib::expect "nearer well" [checklayout::check_outline $cell $wells \
            $cltest::grid 1000 bottom] {}
    }
}

testlib::test "layout check: outline refuses garbled wells, outline and grid" {
    set cell {0 0 20000 16320}
    testlib::expect_error "garbled well" {non-numeric} {
        checklayout::check_outline $cell {{2000 37z0 18000 12000}} $cltest::grid 1000 bottom
    }
    testlib::expect_error "garbled outline" {non-numeric} {
        checklayout::check_outline {0 O 20000 16320} {{2000 3720 18000 12000}} \
            $cltest::grid 1000 bottom
    }
    testlib::expect_error "no row height" {row_h} {
        checklayout::check_outline $cell {{2000 3720 18000 12000}} {site_w 460} 1000 bottom
    }
}

# ring block labels: VSS and VDDA rails at ys, each {y1 y2 met1_y1 met1_y2}
proc cltest::edge_labels {vss vdda} {
    set labels {}
    set met1 {}
    foreach text {VSS VDDA} spans [list $vss $vdda] {
        if {![llength $spans]} {
            continue
        }
        lassign $spans y1 y2 m1 m2
        lappend labels [list $text metal1 [list 0 $y1 10000 $y2] 1]
        lappend met1 [list 0 $m1 10000 $m2]
    }
    return [list $labels $met1]
}

testlib::test "layout check: unmarked edges with rails at the edges and on a bar" {
    set cell {0 0 10000 5440}
    foreach {name vss vdda want} {
        "both at edges"     {0 340 0 340}        {5100 5440 5100 5440} {}
        "VSS on a bar"      {1120 1260 1120 1480} {5100 5440 5100 5440} bottom
        "met1 to the edge"  {1120 1260 0 1480}    {5100 5440 5100 5440} {}
        "met1 5 nm short"   {1120 1260 5 1480}    {5100 5440 5100 5440} bottom
        "top 5 nm short"    {0 340 0 340}         {5100 5300 5100 5435} top
        "no VDDA"           {0 340 0 340}         {}                    top
        "no rails"          {}                    {}                    {bottom top}
    } {
        lassign [cltest::edge_labels $vss $vdda] labels met1
        testlib::expect $name [checklayout::unmarked_edges $labels $cell $met1] $want
    }

    # an outline one row below the rail's met1
    lassign [cltest::edge_labels {0 340 0 340} {5100 5440 5100 5440}] labels met1
    testlib::expect "outline below" [checklayout::unmarked_edges $labels \
        {0 -2720 10000 5440} $met1] bottom
}

testlib::test "layout check: unmarked edges count only rail pins" {
    set cell {0 0 10000 5440}
    set met1 {{0 0 10000 340} {0 5100 10000 5440}}
    set labels [list {VSS metal1 {0 0 10000 340} 1} {IN metal1 {0 5100 10000 5440} 2}]
    testlib::expect "signal at the top" [checklayout::unmarked_edges $labels $cell $met1] top
    set labels [list {VSS metal1 {0 0 10000 340} 1} {VDDA metal1 {0 5100 10000 5440} 0}]
    testlib::expect "VDDA not a port" [checklayout::unmarked_edges $labels $cell $met1] top
}

testlib::test "layout check: unmarked edges with garbled labels or met1" {
    set cell {0 0 10000 5440}
    testlib::expect_error "label" {non-numeric} {
        checklayout::unmarked_edges {{VSS metal1 {0 0 1OOOO 340} 1}} $cell {{0 0 10000 340}}
    }
    testlib::expect_error "met1 top" {garbled rectangle} {
        checklayout::unmarked_edges {{VSS metal1 {0 0 10000 340} 1}} $cell {{0 0 10000 34O}}
    }
    testlib::expect_error "met1 right" {garbled rectangle} {
        checklayout::unmarked_edges {{VSS metal1 {0 0 10000 340} 1}} $cell {{0 0 1OOOO 340}}
    }
}

# A garbled edge is compared as a string, which may take it as marked.
testlib::test "layout check: unmarked edges refuse a garbled outline" {
    testlib::expect_error "outline bottom" {non-numeric|expected|garbled} {
        checklayout::unmarked_edges {{VSS metal1 {0 0 10000 340} 1}} {0 O 10000 5440} \
            {{0 0 10000 340}}
    }
}

# ------------------------------------------------------------------------------
# Ring straps, tiled straps and phase wiring
# ------------------------------------------------------------------------------

# Net of a VSS rail along the bottom and li1 straps at xs, each from an mcon
# on the rail up to y_top; a ring of width 230 around 1000..9000, 1200..3000.
proc cltest::strap_net {xs {y_top 1200}} {
    set li {}
    set contacts {}
    foreach x $xs {
        lappend contacts [list [expr {$x - 85}] 85 [expr {$x + 85}] 255]
        lappend li [list [expr {$x - 85}] 255 [expr {$x + 85}] $y_top]
    }
    set ring [cltest::ring 1000 1200 9000 3000 230]
    return [dict create paint [dict create metal1 {{0 0 10000 340}} locali $li \
        viali $contacts mvpsubdiff $ring]]
}

testlib::test "layout check: ring straps found where li1 and met1 reach both ends" {
    set net [cltest::strap_net {2000 5000 8000}]
    set li [checklayout::rects_of $net $checklayout::li_types]
    set met1 [checklayout::rects_of $net $checklayout::met1_types]
    set contacts [checklayout::rects_of $net viali]
    set ring {1000 1200 9000 3000}
    set rail {0 0 10000 340}
    testlib::expect "three" [checklayout::ring_straps $ring bottom $rail $met1 $li $contacts] \
        {2000 5000 8000}

    # li1 that stops 5 nm short of the ring
    set short [cltest::strap_net {2000 5000 8000} 1195]
    testlib::expect "short li1" [checklayout::ring_straps $ring bottom $rail $met1 \
        [checklayout::rects_of $short $checklayout::li_types] $contacts] {}

    # an mcon whose met1 does not reach the rail
    set lifted [list {4915 500 5085 670}]
    set li2 [list {4915 670 5085 1200} {4915 500 5085 670}]
    testlib::expect "met1 off the rail" [checklayout::ring_straps $ring bottom $rail \
        {{4800 450 5200 700}} $li2 $lifted] {}

    # a ring below its rail is strapped on its top side
    set up [list {4915 5085 5085 5255}]
    set li3 [list {4915 3000 5085 5085} {4915 5085 5085 5255}]
    testlib::expect "top side" [checklayout::ring_straps $ring top {0 5000 10000 5340} \
        {{0 5000 10000 5340}} $li3 $up] {5000}
    testlib::expect_error "side" {neither bottom nor top} {
        checklayout::ring_straps $ring left $rail $met1 $li $contacts
    }
}

testlib::test "layout check: strap reach at and 5 nm past the limit" {
    testlib::expect "ends and gaps" [checklayout::strap_reach 1000 9000 {2000 5000 8000}] \
        {1500.0 {between the straps at x 2.000 and 5.000 um}}
    testlib::expect "left end" [lindex [checklayout::strap_reach 1000 9000 {3000 5000 8000}] 1] \
        "at its left end"
    testlib::expect "right end" [checklayout::strap_reach 1000 9000 {2000 4000}] \
        {5000 {at its right end}}
    testlib::expect "none" [checklayout::strap_reach 1000 9000 {}] \
        {8000 {with no strap on that side}}

    set ring [cltest::ring 1000 1200 9000 3000 230]
    set rails {{0 0 10000 340}}
    set net [cltest::strap_net {2000 5000 8000}]
    testlib::expect "at limit" [checklayout::check_straps p+ VSS $ring $rails $net 1500] {}
    set net [cltest::strap_net {2000 5010 8000}]
    set problems [checklayout::check_straps p+ VSS $ring $rails $net 1500]
    testlib::expect "5 nm past" [regexp {^strap: p\+ ring at \(1.000,1.200\) has a point of its bottom side 1.505 um from its nearest strap to VSS \(between the straps at x 2.000 and 5.010 um\), over the 1.500 um limit$} \
        [lindex $problems 0]] 1
    set net [cltest::strap_net {2000 8000}]
    testlib::expect "one strap left out" [llength [checklayout::check_straps p+ VSS $ring \
        $rails $net 2000]] 1
    set problems [checklayout::check_straps p+ VSS $ring {} $net 2000]
    testlib::expect "no rail pin" [regexp {has no VSS rail pin below or above it} $problems] 1

    # a rail across the ring is taken as lying on it, with no strap to it
    set problems [checklayout::check_straps p+ VSS $ring {{0 1500 10000 1840}} $net 2000]
    testlib::expect "rail across the ring" [regexp {bottom side 8.000 um from its nearest\
        strap to VSS \(with no strap on that side\)} $problems] 1
}

# three stages of 28.06 um, the middle one mirrored, with a strap foot at
# local x 3.0 um in each
proc cltest::tiles {} {
    return [list \
        [list X1 stage {1 0 0 0 1 0}] \
        [list X2 stage {-1 0 56120 0 1 0}] \
        [list X3 stage {1 0 56120 0 1 0}]]
}

proc cltest::foot {x} {
    return [list [expr {$x - 130}] 40 [expr {$x + 130}] 300]
}

testlib::test "layout check: tiled straps the same over every instance" {
    set outlines {stage {0 0 28060 8160}}
    set feet [list [cltest::foot 3000] [cltest::foot 53120] [cltest::foot 59120]]
    testlib::expect "clean" [checklayout::check_tiled_straps VSS [cltest::tiles] $outlines $feet] {}
    testlib::expect "one instance" [checklayout::check_tiled_straps VSS \
        [lrange [cltest::tiles] 0 0] $outlines [lrange $feet 0 0]] {}

    set problems [checklayout::check_tiled_straps VSS [cltest::tiles] $outlines \
        [lreplace $feet 1 1]]
    testlib::expect "left out" $problems [list "strap: instance X2 of stage has VSS rail\
        straps at local x none, 2 of the 3 instances at 3.000 um"]
    set problems [checklayout::check_tiled_straps VSS [cltest::tiles] $outlines \
        [lreplace $feet 2 2 [cltest::foot 59125]]]
    testlib::expect "5 nm off" [regexp {^strap: instance X3 of stage .* at local x 3.005 um,} \
        [lindex $problems 0]] 1
    testlib::expect_error "no outline" {no outline of subcell stage} {
        checklayout::check_tiled_straps VSS [cltest::tiles] {} $feet
    }
}

testlib::test "layout check: instances read in nanometres, garbled ones refused" {
    set sub [dict create tech sky130A scale {1 2} paint {} labels {} uses {} instances {} \
        props {FIXED_BBOX {0 0 5612 1632}}]
    set top [dict create unit_nm 5 instances {{stage X2 {} {-1 0 11224 0 1 0} {}}}]
    lassign [checklayout::instances_nm $top [dict create stage $sub] 10] instances outlines
    testlib::expect "instance" $instances {{X2 stage {-1 0 56120 0 1 0}}}
    testlib::expect "outline" [dict get $outlines stage] {0 0 28060 8160}

    set array [dict set top instances {{stage X2 {} {1 0 0 0 1 0} {0 1 10 0 0 10}}}]
    testlib::expect_error "array" {is an array} {
        checklayout::instances_nm $array [dict create stage $sub] 10
    }
    set bare [dict set top instances {{stage X2 {} {} {}}}]
    testlib::expect_error "no transform" {has no transform} {
        checklayout::instances_nm $bare [dict create stage $sub] 10
    }
    set top [dict create unit_nm 5 instances {{stage X2 {} {1 0 0 0 1 0} {}}}]
    testlib::expect_error "subcell not read" {was not read} {
        checklayout::instances_nm $top {} 10
    }
    dict set sub props FIXED_BBOX {0 0 56x2 1632}
    testlib::expect_error "garbled outline" {garbled FIXED_BBOX} {
        checklayout::instances_nm $top [dict create stage $sub] 10
    }
    dict set sub props FIXED_BBOX {0 0 5612}
    testlib::expect_error "short outline" {garbled FIXED_BBOX} {
        checklayout::instances_nm $top [dict create stage $sub] 10
    }
}

# Phase connections at xs: a via2 under the pin, a met3 jog, a via3 and a
# met4 run of length runs(k).
proc cltest::phase_cell {names xs runs} {
    set labels {}
    set paint [dict create]
    foreach name $names x $xs run $runs {
        lappend labels [list $name metal2 [list [expr {$x - 140}] 815 [expr {$x + 140}] 1185] 1]
        dict lappend paint via2 [list [expr {$x - 140}] 860 [expr {$x + 140}] 1140]
        dict lappend paint metal3 [list [expr {$x - 150}] 1140 [expr {$x + 150}] 3000]
        dict lappend paint via3 [list [expr {$x - 160}] 3000 [expr {$x + 160}] 3320]
        dict lappend paint metal4 [list [expr {$x + 160}] 3000 [expr {$x + 160 + $run}] 3320]
    }
    return [list $labels [dict create paint $paint]]
}

testlib::test "layout check: phase wiring at and just past the tolerance" {
    set names {P1 N1 P2 N2}
    set xs {0 100000 200000 300000}
    lassign [cltest::phase_cell $names $xs {20000 20000 20000 20000}] labels mag
    set areas [checklayout::phase_wiring $labels $mag]
    testlib::expect "P1" [dict get $areas P1] [list [expr {280 * 280 + 300 * 1860 + 320 * 320}] \
        [expr {320 * 320 + 320 * 20000}]]
    testlib::expect "clean" [checklayout::check_phase_wiring $areas 150000] {}

    # met4 on the very rectangle of P1's via2 is not joined through it
    dict set mag paint metal4 [concat [dict get $mag paint metal4] {{-140 860 140 1140}}]
    testlib::expect "met4 over a via2" [checklayout::check_phase_wiring \
        [checklayout::phase_wiring $labels $mag] 50000] {}

    # 320 nm wide: 468 nm longer is 149760 nm2, 469 nm is 150080 nm2
    lassign [cltest::phase_cell $names $xs {20000 20468 20000 20000}] labels mag
    testlib::expect "at tolerance" [checklayout::check_phase_wiring \
        [checklayout::phase_wiring $labels $mag] 150000] {}
    lassign [cltest::phase_cell $names $xs {20000 20000 19531 20000}] labels mag
    set problems [checklayout::check_phase_wiring [checklayout::phase_wiring $labels $mag] 150000]
    testlib::expect "just past" [llength $problems] 1
    testlib::expect "named" [regexp {^phase: P2 carries 6.3523 um2 of met4, the phase\
        connections' middle value is 6.5024 um2 \(more than 0.1500 um2 apart\)$} \
        [lindex $problems 0]] 1
}

testlib::test "layout check: phase wiring fails without met3 or with too few pins" {
    set names {P1 N1 P2 N2}
    set xs {0 100000 200000 300000}
    lassign [cltest::phase_cell $names $xs {20000 20000 20000 20000}] labels mag
    testlib::expect "no phase pins" [checklayout::check_phase_wiring \
        [checklayout::phase_wiring {{IN metal1 {0 0 10 10} 1}} $mag] 150000] {}

    # the via2 under N2 and its jog erased
    dict set mag paint via2 [lrange [dict get $mag paint via2] 0 2]
    dict set mag paint metal3 [lrange [dict get $mag paint metal3] 0 2]
    set problems [checklayout::check_phase_wiring [checklayout::phase_wiring $labels $mag] 150000]
    testlib::expect "no met3" $problems {{phase: pin N2 has no met3 under its centre}}

    lassign [cltest::phase_cell {P1 N1} {0 100000} {20000 20000}] labels mag
    set problems [checklayout::check_phase_wiring [checklayout::phase_wiring $labels $mag] 150000]
    testlib::expect "two pins" [regexp {too few to compare} $problems] 1
}

# VSS met3 strap column at x 1000..1300 over a met4 shield at y 2000..2300,
# with the via3 rectangles given.
proc cltest::crossing {vias} {
    return [dict create paint [dict create metal3 {{1000 0 1300 5000}} \
        metal4 {{0 2000 8000 2300}} via3 $vias]]
}

testlib::test "layout check: shield crossings with a via3 inside, at the edge and 1 nm off" {
    set outlines {stage {0 0 28060 8160}}
    set tiles [cltest::tiles]
    testlib::expect "inside" [checklayout::check_shield_vias VSS \
        [cltest::crossing {{1050 2050 1250 2250}}] {} $tiles $outlines] {}
    testlib::expect "sharing an edge" [checklayout::check_shield_vias VSS \
        [cltest::crossing {{1300 2050 1500 2250}}] {} $tiles $outlines] {}
    set problems [checklayout::check_shield_vias VSS \
        [cltest::crossing {{1301 2050 1501 2250}}] {} $tiles $outlines]
    testlib::expect "1 nm off" $problems [list "strap: VSS met3 at (1.150,2.150) over\
        instance X1 of stage crosses a VSS met4 shield with no via3 in the overlap"]
    testlib::expect "corner only" [llength [checklayout::check_shield_vias VSS \
        [cltest::crossing {{1300 2300 1500 2500}}] {} $tiles $outlines]] 1
    testlib::expect "no via3" [llength [checklayout::check_shield_vias VSS \
        [cltest::crossing {}] {} $tiles $outlines]] 1
    set problems [checklayout::check_shield_vias VSS [cltest::crossing {}] {} {} {}]
    testlib::expect "no instance" [regexp {^strap: VSS met3 at \(1.150,2.150\) crosses} \
        [lindex $problems 0]] 1

    # met3 that ends where the shield starts does not overlap it
    set net [dict create paint [dict create metal3 {{1000 0 1300 2000}} \
        metal4 {{0 2000 8000 2300}}]]
    testlib::expect "abutting" [checklayout::check_shield_vias VSS $net {} $tiles $outlines] {}

    # the mirrored second stage named by its own outline
    set net [dict create paint [dict create metal3 {{53000 0 53300 5000}} \
        metal4 {{0 2000 80000 2300}}]]
    testlib::expect "mirrored" [regexp {over instance X2 of stage} \
        [checklayout::check_shield_vias VSS $net {} $tiles $outlines]] 1
}

testlib::test "layout check: floating met4 found with a via3 at its edge, a corner and 1 nm off" {
    set via {2000 2000 2300 2300}
    foreach {name piece floats} {
        "via inside"  {0 2000 2000 2300}    0
        "edge"        {2300 2000 8000 2300} 0
        "corner only" {2300 2300 8000 2600} 1
        "1 nm off"    {2301 2000 8000 2300} 1
    } {
        set mag [dict create paint [dict create metal4 [list $piece] via3 [list $via]]]
        set found [checklayout::floating_met4 $mag]
        testlib::expect $name [expr {$piece in $found}] $floats
    }
    set mag [dict create paint [dict create metal4 {{0 2000 8000 2300}} \
        via4 {{100 2000 400 2300}}]]
    testlib::expect "via4" [checklayout::floating_met4 $mag] {}

    # a VSS strap over a shield that fell off the net
    set net [dict create paint [dict create metal3 {{1000 0 1300 5000}}]]
    set problems [checklayout::check_shield_vias VSS $net {{0 2000 8000 2300}} {} {}]
    testlib::expect "floating shield" $problems [list "strap: VSS met3 at (1.150,2.150)\
        crosses a floating met4 shield with no via3 in the overlap"]
}

testlib::test "layout check: shield crossings refuse garbled rectangles and outlines" {
    set net [dict create paint [dict create metal3 {{1000 0 13OO 5000}} \
        metal4 {{0 2000 8000 2300}}]]
    testlib::expect_error "garbled" {expected|invalid|can't use} {
        checklayout::check_shield_vias VSS $net {} [cltest::tiles] {stage {0 0 28060 8160}}
    }
    testlib::expect_error "no outline" {no outline of subcell stage} {
        checklayout::check_shield_vias VSS [cltest::crossing {}] {} [cltest::tiles] {}
    }
}

# ------------------------------------------------------------------------------
# Small test cell in Magic
# ------------------------------------------------------------------------------

testlib::test "layout check: clean small cell passes" {
    cltest::small_cases
    cltest::expect_pass [cltest::check cl_small]
}

testlib::test "layout check: small cell without its p+ ring fails naming it" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_noring_p] {^ring: NMOS .* p\+ ring tied to VSS}
}

testlib::test "layout check: small cell without its n+ ring fails naming it" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_noring_n] {^ring: PMOS .* n\+ ring tied to VDDA}
}

testlib::test "layout check: small cell with an opened p+ ring fails" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_openring_p] {^ring: NMOS .* closed p\+ ring}
}

testlib::test "layout check: small cell with a pin moved 5 nm fails naming it" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_pinmove] {^pin: IN at .* off the met1 track}
}

testlib::test "layout check: small cell with a dummy erased fails naming the group" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_nodummy] {^dummy: group ndelay lacks a dummy at the left end}
}

testlib::test "layout check: small cell with n-well 10 nm into the keep-out fails" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_nwell] {^keepout: nwell .* 0.990 um from the top edge}
}

testlib::test "layout check: small cell with its n+ ring cut from VDDA fails" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_small_untied] {^ring: PMOS .* inside a n\+ ring that is not tied to VDDA}
}

# FIXED_BBOX in the file's own units (10 nm here)
proc cltest::with_bbox {name values} {
    variable cases
    set fd [open [file join $cases cl_small.mag]]
    set text [read $fd]
    close $fd
    set text [string map [list "<< end >>" \
        "<< properties >>\nstring FIXED_BBOX $values\n<< end >>"] $text]
    set fd [open [file join $cases $name.mag] w]
    puts -nonewline $fd $text
    close $fd
}

testlib::test "layout check: FIXED_BBOX on the drawn edges passes, one site wider fails" {
    cltest::small_cases
    cltest::with_bbox cl_small_fixed {0 0 1380 816}
    cltest::expect_pass [cltest::check cl_small_fixed]
    cltest::with_bbox cl_small_wide {0 0 1426 816}
    cltest::expect_fail [cltest::check cl_small_wide] {FIXED_BBOX .* beyond the drawn layout}

    # a mutated copy keeps the FIXED_BBOX in its own units
    set body [list set ::outdir $cltest::cases]\n
    append body [list source [file join $cltest::root lib check_layout.tcl]]\n
    append body [list source [file join $cltest::root tests cases check_layout_mutate.tcl]]\n
    append body [list mutate::nwell [file join $cltest::cases cl_small_fixed.mag] \
        cl_small_fixed_nwell 1000 10]
    cltest::magic $cltest::cases fixed_nwell $body
    cltest::expect_fail [cltest::check cl_small_fixed_nwell] {^keepout: nwell .* 0.990 um from the top edge}
    lassign [cltest::check cl_small_fixed_nwell] verdict reasons
    testlib::expect "only keep-out" [llength [lsearch -all -not -glob $reasons "keepout:*"]] 0
}

testlib::test "layout check: missing layout file fails" {
    cltest::small_cases
    cltest::expect_fail [cltest::check cl_missing] {layout file missing}
}

testlib::test "layout check: garbled and truncated layout files fail" {
    cltest::small_cases
    set fd [open [file join $cltest::cases cl_small.mag]]
    set text [read $fd]
    close $fd
    set lines [split $text \n]
    set at [lsearch -glob $lines "rect *"]
    set garbled [join [lreplace $lines $at $at "rect 0 0 1O 20"] \n]
    set fd [open [file join $cltest::cases cl_garbled.mag] w]
    puts -nonewline $fd $garbled
    close $fd
    cltest::expect_fail [cltest::check cl_garbled] {cannot read 'rect 0 0 1O 20'}
    set fd [open [file join $cltest::cases cl_truncated.mag] w]
    puts -nonewline $fd [string range $text 0 [expr {[string length $text] / 2}]]
    close $fd
    cltest::expect_fail [cltest::check cl_truncated] {truncated|cannot read}
    set fd [open [file join $cltest::cases cl_nokit.mag] w]
    puts -nonewline $fd [string map {"tech sky130A" "tech nokit"} $text]
    close $fd
    cltest::expect_fail [cltest::check cl_nokit] {technology 'nokit'}
}

# ------------------------------------------------------------------------------
# Real delay cell
# ------------------------------------------------------------------------------

testlib::test "layout check: built ltg_dcell passes" {
    cltest::dcell_cases
    cltest::expect_pass [cltest::check ltg_dcell]
}

testlib::test "layout check: ltg_dcell without its p+ ring fails naming it" {
    cltest::dcell_cases
    cltest::expect_fail [cltest::check ltg_dcell_noring_p] {^ring: NMOS .* p\+ ring tied to VSS}
}

testlib::test "layout check: ltg_dcell without its n+ ring fails naming it" {
    cltest::dcell_cases
    cltest::expect_fail [cltest::check ltg_dcell_noring_n] {^ring: PMOS .* n\+ ring tied to VDDA}
}

testlib::test "layout check: ltg_dcell with an opened p+ ring fails" {
    cltest::dcell_cases
    cltest::expect_fail [cltest::check ltg_dcell_openring_p] {^ring: NMOS .* closed p\+ ring}
}

testlib::test "layout check: ltg_dcell with a pin moved 5 nm fails naming it" {
    cltest::dcell_cases
    set pin [dict get $cltest::chosen ltg_dcell pin]
    cltest::expect_fail [cltest::check ltg_dcell_pinmove] "^pin: $pin at .* off the met. track"
}

testlib::test "layout check: ltg_dcell with a dummy erased fails naming the group" {
    cltest::dcell_cases
    set group [dict get $cltest::chosen ltg_dcell group]
    cltest::expect_fail [cltest::check ltg_dcell_nodummy] "^dummy: group $group lacks a dummy"
}

testlib::test "layout check: ltg_dcell with n-well 10 nm into the keep-out fails" {
    cltest::dcell_cases
    set side [dict get $cltest::chosen ltg_dcell side]
    cltest::expect_fail [cltest::check ltg_dcell_nwell] "^keepout: nwell .* 0.990 um from the $side edge"
}

testlib::test "layout check: built ltg_ring7 passes" {
    cltest::dcell_cases
    cltest::expect_pass [cltest::check ltg_ring7]
}

testlib::test "layout check: ltg_dcell with one p+ ring strap cut fails" {
    cltest::strap_cases
    cltest::expect_fail [cltest::check ltg_dcell_strapcut] \
        {^strap: p\+ ring at .* from its nearest strap to VSS \(between the straps}
}

testlib::test "layout check: ltg_ring7 with a shield strap foot erased fails naming the stage" {
    cltest::strap_cases
    cltest::expect_fail [cltest::check ltg_ring7_nofoot] \
        {^strap: instance X1 of ltg_dcell_tile has VSS rail straps at local x none}
}

testlib::test "layout check: built ltg_ring passes" {
    cltest::dcell_cases
    cltest::expect_pass [cltest::check ltg_ring]
}

testlib::test "layout check: ltg_ring7 with a shield strap via3 left out fails naming the stage" {
    cltest::via3_cases
    lassign [dict get $cltest::chosen via3 ltg_ring7_novia3] x y
    cltest::expect_fail [cltest::check ltg_ring7_novia3] "^strap: VSS met3 at\
        \\($x,$y\\) over instance X7 of ltg_dcell_tile crosses a VSS met4 shield with no via3"
}

testlib::test "layout check: ltg_ring7 with a floating shield piece fails naming the stage" {
    cltest::via3_cases
    lassign [dict get $cltest::chosen via3 ltg_ring7_floating] x y
    cltest::expect_fail [cltest::check ltg_ring7_floating] "^strap: VSS met3 at\
        \\($x,$y\\) over instance X1 of ltg_dcell_tile crosses a floating met4 shield"
}

testlib::test "layout check: ltg_ring7 copy without its subcell fails" {
    cltest::via3_cases
    set result [checkrun::check [file join $cltest::cases alone ltg_ring7_novia3.mag] \
        $cltest::runs]
    cltest::expect_fail $result {^run: subcell ltg_dcell_tile of instance X1 was not read}
}

testlib::test "layout check: ltg_ring7 copy with a garbled via3 line fails" {
    cltest::via3_cases
    set fd [open [file join $cltest::cases ltg_ring7_novia3.mag]]
    set lines [split [read $fd] \n]
    close $fd
    set at [expr {[lsearch -exact $lines "<< via3 >>"] + 1}]
    if {$at == 0} {
        error "ltg_ring7_novia3.mag has no via3 section"
    }
    set fd [open [file join $cltest::cases ltg_ring7_via3garbled.mag] w]
    puts -nonewline $fd [join [lreplace $lines $at $at "rect 0 0 1O 20"] \n]
    close $fd
    cltest::expect_fail [cltest::check ltg_ring7_via3garbled] {cannot read 'rect 0 0 1O 20'}
}

# ------------------------------------------------------------------------------
# Rails on ring bars in Magic
# ------------------------------------------------------------------------------

# reason of a rail that reaches no edge and is not taken as on its bar
proc cltest::off_edge {rail where} {
    return "pin: rail $rail at $where does not reach the bottom or top cell edge,\
        nor lie on a bar of its ring"
}

testlib::test "layout check: block with VDDA on its n+ bar fails for VDDA only" {
    cltest::bar_cases
    lassign [cltest::check cl_bars] verdict reasons
    testlib::expect "verdict" $verdict fail
    testlib::expect "reasons" [join $reasons \n] [cltest::off_edge VDDA (6.900,6.630)]
}

testlib::test "layout check: flat copy of the block fails for both rails" {
    cltest::bar_cases
    lassign [cltest::check cl_bars_flat] verdict reasons
    testlib::expect "verdict" $verdict fail
    testlib::expect "reasons" [join $reasons \n] [join [list \
        [cltest::off_edge VSS (6.900,1.190)] [cltest::off_edge VDDA (6.900,6.630)]] \n]
}

testlib::test "layout check: flat copy of ltg_ring7 fails for its VSS rail on the p+ bar" {
    cltest::bar_cases
    lassign [cltest::check ltg_ring7_flat] verdict reasons
    testlib::expect "verdict" $verdict fail
    testlib::expect "reasons" [join $reasons \n] [cltest::off_edge VSS (87.170,1.190)]
}

# ------------------------------------------------------------------------------
# Clean-up
# ------------------------------------------------------------------------------

if {![llength [lsearch -all -glob $testlib::failed "layout check:*"]]} {
    file delete -force $cltest::work
} else {
    puts "layout check: test files kept in $cltest::work"
}

# Two L-shaped halves that meet only at a corner point leave the diffusion
# ring open in silicon; the flood fill steps only to edge neighbours, so it
# counts the ring as closed. Listed as a miss.
testlib::test "layout check: a ring joined only at a corner point is open" {
    set halves [list {0 0 50 10} {0 0 10 100} {0 90 50 100} \
                     {50 100 100 110} {90 -10 100 100} {50 -10 100 0}]
    testlib::expect "corner-joined ring" [checklayout::enclosed $halves {40 40 60 60}] 0
}
