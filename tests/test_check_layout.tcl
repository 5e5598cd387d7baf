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
    mutations cl_small ndelay IN

    # VDDA tie of the n+ ring cut at its mcon
    magic $cases untie [join [list \
        [list load [file join $cases cl_small]] \
        "box 2.62um 6.5um 2.79um 6.67um" \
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
