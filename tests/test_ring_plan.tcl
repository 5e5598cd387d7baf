# ==============================================================================
# test_ring_plan.tcl : ring order, nets, schematic, landings, wiring and shields
# ==============================================================================

source [file join $root lib ring_plan.tcl]

# Lengths in nanometres. The wiring limits are written out here rather than
# read from ringplan, so that a change there shows up as a failure.
namespace eval ring_plan_test {
    variable cases     [file join $::root tests cases ring_plan]
    variable stage_mag [file join $::root build mag ltg_dcell.mag]
    variable stage_lef [file join $::root build lef ltg_dcell.lef]
    variable lambda    10
    variable space     300
    variable pad       340
    variable keepout   1000
    variable margin    200
    variable band      360
    variable land_gap  640
    variable run_gap   1500
    variable strap     3000
    variable width     25760
    variable real      {}
    variable plans     [dict create]

    # heights of an 8160 nm stage, for the made-up tables
    variable runs      {lower {P 2040 N 6120} upper {P 3400 N 4760}}
    variable ylo       1360
    variable yhi       6800
}

# ------------------------------------------------------------------------------
# Stage views
# ------------------------------------------------------------------------------

# stage width and height (nm) from the built LEF
proc ring_plan_test::stage_size {} {
    variable stage_lef
    set fd [open $stage_lef]
    set text [read $fd]
    close $fd
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        error "no SIZE in $stage_lef"
    }
    return [list [checklayout::nm $w] [checklayout::nm $h]]
}

# Real landings of the built stage on the met3 tracks clear of the keep-out,
# and the met4 heights on eight equal steps of the band, read once:
# {landings width tracks runs spares shields ylo yhi}.
proc ring_plan_test::real {} {
    variable real
    variable stage_mag
    variable lambda
    variable pad
    variable keepout
    variable band
    if {$real ne ""} {
        return $real
    }
    lassign [stage_size] width height
    set tech [tech::read_lef]
    set pitch [checklayout::nm [dict get $tech layers met3 pitch]]
    set offset [checklayout::nm [dict get $tech layers met3 offset]]
    set tracks {}
    for {set y $offset} {$y < $height} {incr y $pitch} {
        if {$y - $pad / 2 >= $keepout && $y + $pad / 2 <= $height - $keepout} {
            lappend tracks $y
        }
    }
    set mag [checklayout::mag_nm [checklayout::read_mag $stage_mag] $lambda]

    set ylo [expr {$keepout + $band}]
    set yhi [expr {$height - $keepout - $band}]
    set step [expr {($yhi - $ylo) / 8}]
    for {set j 0} {$j <= 8} {incr j} {
        set h($j) [expr {$ylo + $j * $step}]
    }
    set runs [dict create lower [dict create P $h(1) N $h(7)] upper [dict create P $h(3) N $h(5)]]
    set real [list [ringplan::landings $mag $tracks] $width $tracks $runs [list $h(0) $h(8)] \
                  [list $h(0) $h(2) $h(4) $h(6) $h(8)] $ylo $yhi]
    return $real
}

# route on the real landings, once for each stage count
proc ring_plan_test::real_plan {stages} {
    variable plans
    if {![dict exists $plans $stages]} {
        lassign [real] landings width tracks runs spares shields ylo yhi
        dict set plans $stages [ringplan::route $stages $width $landings $runs $spares $ylo $yhi]
    }
    return [dict get $plans $stages]
}

# ------------------------------------------------------------------------------
# Plan checks
# ------------------------------------------------------------------------------

# met4 of the plan's length, two met3 jogs of the plan's jog
proc ring_plan_test::length_problems {plan} {
    set problems {}
    set length [dict get $plan length]
    set jog [dict get $plan jog]
    foreach wire [dict get $plan wires] {
        set name [dict get $wire net]
        set met4 0
        set jogs {}
        foreach segment [dict get $wire segments] {
            lassign $segment layer x1 y1 x2 y2
            set run [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
            switch -- $layer {
                met3    { lappend jogs $run }
                met4    { incr met4 $run }
                default { lappend problems "$name has a segment on $layer" }
            }
        }
        if {$met4 != $length} {
            lappend problems "$name has $met4 nm of met4, not $length nm"
        }
        if {$jogs ne [list $jog $jog]} {
            lappend problems "$name has met3 jogs '$jogs', not two of $jog nm"
        }
    }
    return $problems
}

# Pieces {x1 x2 net} of every net on one layer at height y. A vertical
# segment holds its x at every height it crosses.
proc ring_plan_test::pieces {plan layer y} {
    set result {}
    foreach wire [dict get $plan wires] {
        foreach segment [dict get $wire segments] {
            lassign $segment on x1 y1 x2 y2
            if {$on eq $layer && $y >= min($y1, $y2) && $y <= max($y1, $y2)} {
                lappend result [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] \
                                    [dict get $wire net]]
            }
        }
    }
    return $result
}

# Gaps {gap net net y} between two nets' pieces on one layer at every
# height where a segment of that layer ends
proc ring_plan_test::gaps {plan layer} {
    set heights {}
    foreach wire [dict get $plan wires] {
        foreach segment [dict get $wire segments] {
            lassign $segment on x1 y1 x2 y2
            if {$on eq $layer} {
                lappend heights $y1 $y2
            }
        }
    }
    set result {}
    foreach y [lsort -unique -integer $heights] {
        set list [pieces $plan $layer $y]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] a1 b1 net1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] a2 b2 net2
                if {$net1 ne $net2} {
                    lappend result [list [expr {max($a2 - $b1, $a1 - $b2)}] $net1 $net2 $y]
                }
            }
        }
    }
    return $result
}

# least gap between two nets on one layer
proc ring_plan_test::least_gap {plan layer} {
    return [lindex [lsort -integer -index 0 [gaps $plan $layer]] 0 0]
}

# straight segments, nets met4 space plus a pad apart on met3 and met4
proc ring_plan_test::spacing_problems {plan} {
    variable space
    variable pad
    set problems {}
    foreach wire [dict get $plan wires] {
        foreach segment [dict get $wire segments] {
            lassign $segment layer x1 y1 x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                lappend problems "[dict get $wire net] segment $segment is not straight"
            }
        }
    }
    foreach layer {met3 met4} {
        foreach entry [gaps $plan $layer] {
            lassign $entry gap net1 net2 y
            if {$gap < $space + $pad} {
                lappend problems "$net1 and $net2 are $gap nm apart on $layer at $y"
            }
        }
    }
    return $problems
}

# every segment between the keep-out limits and inside the band
proc ring_plan_test::bounds_problems {plan ring_width ylo yhi} {
    variable keepout
    variable margin
    set low [expr {$keepout + $margin}]
    set high [expr {$ring_width - $keepout - $margin}]
    set problems {}
    foreach wire [dict get $plan wires] {
        foreach segment [dict get $wire segments] {
            lassign $segment - x1 y1 x2 y2
            if {min($x1, $x2) < $low || max($x1, $x2) > $high} {
                lappend problems "[dict get $wire net] segment $segment leaves x $low..$high"
            }
            if {min($y1, $y2) < $ylo || max($y1, $y2) > $yhi} {
                lappend problems "[dict get $wire net] segment $segment leaves y $ylo..$yhi"
            }
        }
    }
    return $problems
}

# Both ends of a wire sit on the chosen landing of their pin, a met3 jog
# climbs from each through the run height, and the met4 joins the two climbs
# in one piece on that height.
proc ring_plan_test::path_problems {plan stages width landings runs} {
    set where [dict create]
    foreach entry [ringplan::order $stages] {
        lassign $entry k position mirrored
        dict set where $k [list $position $mirrored]
    }
    set problems {}
    foreach wire [dict get $plan wires] net [ringplan::nets $stages] {
        lassign $net name from from_pin to to_pin
        if {[dict get $wire net] ne $name} {
            lappend problems "wire [dict get $wire net] where $name was due"
            continue
        }
        set run [dict get $wire run]
        if {$run ni [list [dict get $runs upper [string index $name 0]] \
                          [dict get $runs lower [string index $name 0]]]} {
            lappend problems "$name runs at $run, no run height of its polarity"
        }
        set layers [dict create met3 {} met4 {}]
        foreach segment [dict get $wire segments] {
            dict lappend layers [lindex $segment 0] [lrange $segment 1 end]
        }
        set met3 [dict get $layers met3]
        set met4 [dict get $layers met4]
        foreach end {from to} stage [list $from $to] pin [list $from_pin $to_pin] {
            lassign [dict get $wire $end] x y
            lassign [dict get $where $stage] position mirrored
            set local [expr {$mirrored ? ($position + 1) * $width - $x : $x - $position * $width}]
            if {![dict exists $landings $pin $y] || $local ni [dict get $landings $pin $y]} {
                lappend problems "$name $end ($x, $y) is no landing of $pin on stage $stage"
            }
            if {[list $local $y] ne [dict get $plan landings $pin]} {
                lappend problems "$name $end ($local, $y) is not the chosen landing of $pin"
            }
            set climbs 0
            foreach segment $met3 {
                if {[segments_touch $segment [list $x $y $x $y]] &&
                    [segments_touch $segment [list $x $run $x $run]]} {
                    incr climbs
                }
            }
            if {$climbs != 1} {
                lappend problems "$name $end: $climbs met3 jogs from ($x, $y) through $run"
            }
            set on 0
            foreach segment $met4 {
                if {[segments_touch $segment [list $x $run $x $run]]} {
                    set on 1
                }
            }
            if {!$on} {
                lappend problems "$name $end: no met4 at ($x, $run)"
            }
        }
        if {![joined $met4]} {
            lappend problems "$name has loose met4 segments: $met4"
        }
    }
    return $problems
}

# 1 when the segments form one connected piece
proc ring_plan_test::joined {segments} {
    set reached [list [lindex $segments 0]]
    set rest [lrange $segments 1 end]
    while {[llength $rest]} {
        set left {}
        foreach segment $rest {
            set touching 0
            foreach other $reached {
                if {[segments_touch $segment $other]} {
                    set touching 1
                    break
                }
            }
            if {$touching} {
                lappend reached $segment
            } else {
                lappend left $segment
            }
        }
        if {[llength $left] == [llength $rest]} {
            return 0
        }
        set rest $left
    }
    return 1
}

# straight segments {x1 y1 x2 y2} that share at least a point
proc ring_plan_test::segments_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax1, $ax2) <= max($bx1, $bx2) && min($bx1, $bx2) <= max($ax1, $ax2) &&
                  min($ay1, $ay2) <= max($by1, $by2) && min($by1, $by2) <= max($ay1, $ay2)}]
}

# Shield pieces between the keep-out limits, met4 space plus a pad clear of
# every wire's met4 at their height, and each strap they name on them.
proc ring_plan_test::shield_problems {plan pieces ring_width straps} {
    variable keepout
    variable margin
    variable space
    variable pad
    set low [expr {$keepout + $margin}]
    set high [expr {$ring_width - $keepout - $margin}]
    set problems {}
    foreach piece $pieces {
        lassign $piece y a b met
        if {$a < $low || $b > $high || $a >= $b} {
            lappend problems "shield $piece leaves $low..$high"
        }
        foreach wire [pieces $plan met4 $y] {
            lassign $wire c d net
            set gap [expr {max($c - $b, $a - $d)}]
            if {$gap < $space + $pad} {
                lappend problems "shield $y $a..$b is $gap nm from $net"
            }
        }
        if {![llength $met]} {
            lappend problems "shield $y $a..$b meets no strap"
        }
        foreach x $met {
            if {$x ni $straps || $x < $a || $x > $b} {
                lappend problems "shield $y $a..$b names strap $x"
            }
        }
    }
    return $problems
}

proc ring_plan_test::expect_clean {what problems} {
    if {[llength $problems]} {
        error "$what:\n[join [lrange $problems 0 9] \n]"
    }
}

# all four checks of a plan
proc ring_plan_test::expect_plan {what plan stages width landings runs ylo yhi} {
    expect_clean "$what length"   [length_problems $plan]
    expect_clean "$what spacing"  [spacing_problems $plan]
    expect_clean "$what bounds"   [bounds_problems $plan [expr {$stages * $width}] $ylo $yhi]
    expect_clean "$what path"     [path_problems $plan $stages $width $landings $runs]
}

# ------------------------------------------------------------------------------
# Landing choice checks
# ------------------------------------------------------------------------------

# Run heights that each pin meets. The wrap-around is crossed and runs on the
# lower chain, so each input also meets the lower run of the other polarity.
proc ring_plan_test::reach {runs} {
    set up [dict get $runs upper]
    set low [dict get $runs lower]
    return [dict create \
        INP  [list [dict get $up P] [dict get $low P] [dict get $low N]] \
        INN  [list [dict get $up N] [dict get $low N] [dict get $low P]] \
        OUTP [list [dict get $up P] [dict get $low P]] \
        OUTN [list [dict get $up N] [dict get $low N]]]
}

# {longest_jog spread} of a choice {INP {x y} INN .. OUTP .. OUTN ..}, or
# empty when its landings stand too near or an output not right of its input
proc ring_plan_test::choice_key {choice runs} {
    variable land_gap
    variable run_gap
    set pins {INP INN OUTP OUTN}
    foreach pin $pins {
        lassign [dict get $choice $pin] x($pin) y($pin)
    }
    foreach first $pins {
        foreach second $pins {
            if {$first ne $second && abs($x($first) - $x($second)) < $land_gap} {
                return ""
            }
        }
    }
    set gap_p [expr {$x(OUTP) - $x(INP)}]
    set gap_n [expr {$x(OUTN) - $x(INN)}]
    if {$gap_p < $run_gap || $gap_n < $run_gap} {
        return ""
    }
    set jog 0
    dict for {pin heights} [reach $runs] {
        foreach height $heights {
            set jog [expr {max($jog, abs($height - $y($pin)))}]
        }
    }
    return [list $jog [expr {abs($gap_p - $gap_n)}]]
}

# least key over every choice the table allows
proc ring_plan_test::least_key {landings runs} {
    foreach pin {INP INN OUTP OUTN} {
        set options($pin) {}
        dict for {y xs} [dict get $landings $pin] {
            foreach x $xs {
                lappend options($pin) [list $x $y]
            }
        }
    }
    set best ""
    foreach a $options(INP) {
        foreach b $options(INN) {
            foreach c $options(OUTP) {
                foreach d $options(OUTN) {
                    set key [choice_key [dict create INP $a INN $b OUTP $c OUTN $d] $runs]
                    if {$key ne "" && ($best eq "" || [lindex $key 0] < [lindex $best 0] ||
                        ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1]))} {
                        set best $key
                    }
                }
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Made-up landing tables
# ------------------------------------------------------------------------------

# table from {pin track x ...}
proc ring_plan_test::table {args} {
    set result [dict create]
    foreach {pin y xs} $args {
        dict set result $pin $y $xs
    }
    return $result
}

# every pin on track 4420 only
proc ring_plan_test::one_track {inp inn outp outn} {
    return [table INP 4420 $inp INN 4420 $inn OUTP 4420 $outp OUTN 4420 $outn]
}

# route of three stages of the real width on a made-up table
proc ring_plan_test::route3 {table {spares {1360 6800}}} {
    variable width
    variable runs
    variable ylo
    variable yhi
    return [ringplan::route 3 $width $table $runs $spares $ylo $yhi]
}

# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------

testlib::test "ring plan order: a folded permutation for 3, 7 and 15 stages" {
    foreach stages {3 7 15} {
        set order [ringplan::order $stages]
        set half [expr {($stages + 1) / 2}]
        set where [dict create]
        testlib::expect "$stages stages" [llength $order] $stages
        set positions {}
        foreach entry $order number [lsearch -all $order *] {
            lassign $entry k position mirrored
            testlib::expect "$stages: stage at $number" $k [expr {$number + 1}]
            testlib::expect "$stages: stage $k mirrored" $mirrored [expr {$k > $half}]
            testlib::expect "$stages: stage $k mirrored on odd" $mirrored [expr {$position % 2}]
            dict set where $k $position
            lappend positions $position
        }
        set all {}
        for {set p 0} {$p < $stages} {incr p} {
            lappend all $p
        }
        testlib::expect "$stages: positions" [lsort -integer $positions] $all
        for {set k 1} {$k <= $stages} {incr k} {
            set next [expr {$k % $stages + 1}]
            set span [expr {abs([dict get $where $k] - [dict get $where $next])}]
            if {$span > 2} {
                error "$stages: stages $k and $next are $span positions apart"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

testlib::test "ring plan nets: crossed wrap, every input driven once" {
    foreach stages {3 7 15} {
        set driven [dict create]
        set names {}
        foreach net [ringplan::nets $stages] {
            lassign $net name from from_pin to to_pin
            lappend names $name
            dict incr driven $to/$to_pin
            testlib::expect "$name name" $name [expr {$from_pin eq "OUTP" ? "P" : "N"}]$from
        }
        testlib::expect "$stages: net names" [llength [lsort -unique $names]] [expr {2 * $stages}]
        for {set k 1} {$k <= $stages} {incr k} {
            foreach pin {INP INN} {
                testlib::expect "$stages: drivers of $k/$pin" \
                    [expr {[dict exists $driven $k/$pin] ? [dict get $driven $k/$pin] : 0}] 1
            }
        }
        set wrap [lrange [ringplan::nets $stages] end-1 end]
        testlib::expect "$stages: wrap" $wrap \
            [list [list P$stages $stages OUTP 1 INN] [list N$stages $stages OUTN 1 INP]]
    }
}

testlib::test "ring plan nets: check_stages refuses bad counts" {
    foreach count {4 16 2 1 0 -3 7.5 3.0 seven {} {15 stages} 1e1} {
        testlib::expect_error "count '$count'" {must be an odd integer of at least 3} {
            ringplan::check_stages $count
        }
    }
    testlib::expect_error "order of 4" {must be an odd integer} {ringplan::order 4}
    testlib::expect_error "nets of 4"  {must be an odd integer} {ringplan::nets 4}
    testlib::expect_error "route of 4" {must be an odd integer} {
        ringplan::route 4 25760 {} $ring_plan_test::runs {1360 6800} 1360 6800
    }
    testlib::expect "3 stages" [ringplan::check_stages 3] ""
}

# Tcl reads these as integers, 015 as octal 13, while the schematic heading
# would print them as written.
testlib::test "ring plan nets: check_stages refuses padded, signed, octal and hex counts" {
    foreach count {015 0x0f { 7} {7 } +7 0o7} {
        testlib::expect_error "count '$count'" {must be an odd integer of at least 3} {
            ringplan::check_stages $count
        }
    }
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

testlib::test "ring plan schematic: generated heading, one instance a stage, ports" {
    foreach cell {ltg_ring7 ltg_ring} stages {7 15} {
        set lines {}
        for {set k 1} {$k <= $stages} {incr k} {
            lappend lines [ringplan::instance_line $stages $k]
        }
        set text [ringplan::schematic $cell $stages cells/$cell/$cell.tcl $lines]
        set rows [split [string trimright $text \n] \n]
        if {![regexp {^\* generated by (\S+);} [lindex $rows 0] -> generator]} {
            error "$stages: first line '[lindex $rows 0]' does not say it is generated"
        }
        testlib::expect "$stages: generator" $generator cells/$cell/$cell.tcl

        set ports {}
        for {set k 1} {$k <= $stages} {incr k} { lappend ports P$k }
        for {set k 1} {$k <= $stages} {incr k} { lappend ports N$k }
        lappend ports VBN VBP EN ENB VDDA VSS
        testlib::expect "$stages: subckt" [lsearch -inline $rows .subckt*] ".subckt $cell $ports"
        testlib::expect "$stages: ends" [lindex $rows end] ".ends $cell"

        set instances [lsearch -all -inline $rows X*]
        testlib::expect "$stages: instances" [llength $instances] $stages
        foreach row $instances k [lsearch -all $instances *] {
            set words [regexp -all -inline {\S+} $row]
            testlib::expect "$stages: name" [lindex $words 0] X[expr {$k + 1}]
            testlib::expect "$stages: cell" [lindex $words end] ltg_dcell
            foreach word [lrange $words 1 end-1] {
                if {$word ni $ports} {
                    error "$stages: [lindex $words 0] uses '$word', not a port"
                }
            }
        }
        testlib::expect "$stages: X1 inputs crossed" [lrange [lindex $instances 0] 1 2] \
            [list N$stages P$stages]
    }
    testlib::expect_error "stage past the end" {no stage 16 in a ring of 15} {
        ringplan::instance_line 15 16
    }
}

testlib::test "ring plan schematic: committed ltg_ring and ltg_ring7 match the plan" {
    foreach cell {ltg_ring ltg_ring7} stages {15 7} {
        set path [file join $root cells $cell $cell.spice]
        set fd [open $path]
        set rows [split [read $fd] \n]
        close $fd
        set want {}
        for {set k 1} {$k <= $stages} {incr k} {
            lappend want [ringplan::instance_line $stages $k]
        }
        testlib::expect "$cell instances" [join [lsearch -all -inline $rows X*] \n] [join $want \n]
        testlib::expect "$cell subckt" [lsearch -inline $rows .subckt*] \
            ".subckt $cell [ringplan::ports $stages]"
    }
}

# ------------------------------------------------------------------------------
# Landings
# ------------------------------------------------------------------------------

testlib::test "ring plan landings: every channel net lands on the built stage" {
    lassign [ring_plan_test::real] landings width tracks
    if {[llength $tracks] < 4} {
        error "only [llength $tracks] met3 tracks: $tracks"
    }
    foreach net $ringplan::channel {
        if {![dict exists $landings $net] || ![dict size [dict get $landings $net]]} {
            error "$net has no landing"
        }
        dict for {y xs} [dict get $landings $net] {
            if {$y ni $tracks} {
                error "$net lands off the tracks at $y"
            }
            foreach x $xs {
                if {$x <= 0 || $x >= $width} {
                    error "$net lands outside the stage at $x"
                }
            }
        }
    }
}

# small stage: one via1 on each pin line at y 3480..3660 nm, a met2 run of
# 140 nm from y 1000 to 6000 nm under it, two runs for OUTP
set ring_plan_test::small_tracks {1700 2380 3060 3740 4420}
set ring_plan_test::small_want [dict create \
    INP  {1700 1500 2380 1500 3060 1500 4420 1500} \
    INN  {1700 3500 2380 3500 3060 3500 4420 3500} \
    OUTP {1700 {5300 5700} 2380 {5300 5700} 3060 {5300 5700} 4420 {5300 5700}} \
    OUTN {1700 7500 2380 7500 3060 7500 4420 7500}]

proc ring_plan_test::small {{name stage_small}} {
    variable cases
    variable lambda
    return [checklayout::mag_nm [checklayout::read_mag [file join $cases $name.mag]] $lambda]
}

testlib::test "ring plan landings: small stage, in either paint order" {
    set mag [ring_plan_test::small]
    set tracks $ring_plan_test::small_tracks
    testlib::expect "landings" [ringplan::landings $mag $tracks] $ring_plan_test::small_want
    dict set mag paint metal2 [lreverse [dict get $mag paint metal2]]
    dict set mag paint via1 [lreverse [dict get $mag paint via1]]
    testlib::expect "reversed" [ringplan::landings $mag $tracks] $ring_plan_test::small_want
}

testlib::test "ring plan landings: met2 space, run width and run reach, just past" {
    set mag [ring_plan_test::small]
    set m2 [dict get $mag paint metal2]

    # other met2 beside the INP landing on track 2380 (pad x 1360..1640)
    dict set mag paint metal2 [linsert $m2 0 {1780 2200 1900 2560}]
    set got [ringplan::landings $mag {2380}]
    testlib::expect "140 nm away" [dict get $got INP] {2380 1500}
    dict set mag paint metal2 [linsert $m2 0 {1779 2200 1900 2560}]
    set got [ringplan::landings $mag {2380}]
    testlib::expect "139 nm away" [dict get $got INP] {}
    testlib::expect "others kept" [dict get $got INN] {2380 3500}

    # a run as wide as the pad, and one nm wider
    dict set mag paint metal2 [lreplace $m2 0 0 {1430 1000 1710 6000}]
    testlib::expect "280 nm run" [dict get [ringplan::landings $mag {1700}] INP] {1700 1570}
    dict set mag paint metal2 [lreplace $m2 0 0 {1430 1000 1711 6000}]
    testlib::expect "281 nm run" [dict get [ringplan::landings $mag {1700}] INP] {}

    # run reaching the foot of the pad on track 1700, and one nm short
    dict set mag paint metal2 [lreplace $m2 0 0 {1430 1515 1570 6000}]
    testlib::expect "reaching" [dict get [ringplan::landings $mag {1700}] INP] {1700 1500}
    dict set mag paint metal2 [lreplace $m2 0 0 {1430 1516 1570 6000}]
    testlib::expect "short" [dict get [ringplan::landings $mag {1700}] INP] {}
}

testlib::test "ring plan landings: garbled, missing and incomplete stages fail" {
    set tracks $ring_plan_test::small_tracks
    testlib::expect_error "garbled" {cannot read 'rect 286 200 314'} {
        ringplan::landings [ring_plan_test::small garbled] $tracks
    }
    testlib::expect_error "missing" {layout file missing} {
        ringplan::landings [ring_plan_test::small no_such_stage] $tracks
    }
    testlib::expect_error "no metal2" {has no metal2} {
        ringplan::landings [ring_plan_test::small no_metal2] $tracks
    }
    testlib::expect_error "no via1" {has no via1} {
        ringplan::landings [ring_plan_test::small no_via1] $tracks
    }
    testlib::expect_error "OUTN not a pin" {no pin OUTN} {
        ringplan::landings [ring_plan_test::small no_pin] $tracks
    }
}

# ------------------------------------------------------------------------------
# Wiring on the built stage
# ------------------------------------------------------------------------------

testlib::test "ring plan route: wire length sums the segments on one layer" {
    set segments {{met3 0 0 0 5} {met4 0 5 -3 5} {met4 900 10 100 10}}
    testlib::expect "met3" [ringplan::wire_length $segments met3] 5
    testlib::expect "met4" [ringplan::wire_length $segments met4] 803
    testlib::expect "met2" [ringplan::wire_length $segments met2] 0
    testlib::expect "none" [ringplan::wire_length {} met4] 0
}

testlib::test "ring plan route: 3, 7 and 15 stages, every wire of the plan's met4 and met3" {
    foreach stages {3 7 15} {
        set plan [ring_plan_test::real_plan $stages]
        testlib::expect "$stages: wires" [llength [dict get $plan wires]] [expr {2 * $stages}]
        ring_plan_test::expect_clean "$stages stages" [ring_plan_test::length_problems $plan]
        foreach wire [dict get $plan wires] {
            testlib::expect "$stages: [dict get $wire net] met4" \
                [ringplan::wire_length [dict get $wire segments] met4] [dict get $plan length]
        }
    }
}

testlib::test "ring plan route: 3, 7 and 15 stages, nets apart at every height" {
    foreach stages {3 7 15} {
        ring_plan_test::expect_clean "$stages stages" \
            [ring_plan_test::spacing_problems [ring_plan_test::real_plan $stages]]
    }
}

testlib::test "ring plan route: 3, 7 and 15 stages, clear of the keep-out and inside the band" {
    lassign [ring_plan_test::real] landings width tracks runs spares shields ylo yhi
    foreach stages {3 7 15} {
        ring_plan_test::expect_clean "$stages stages" \
            [ring_plan_test::bounds_problems [ring_plan_test::real_plan $stages] \
                 [expr {$stages * $width}] $ylo $yhi]
    }
}

testlib::test "ring plan route: 3, 7 and 15 stages, one path from landing to landing" {
    lassign [ring_plan_test::real] landings width tracks runs
    foreach stages {3 7 15} {
        ring_plan_test::expect_clean "$stages stages" \
            [ring_plan_test::path_problems [ring_plan_test::real_plan $stages] $stages $width \
                 $landings $runs]
    }
}

testlib::test "ring plan route: a spare set with no room to pad fails" {
    lassign [ring_plan_test::real] landings width tracks runs spares shields ylo yhi
    testlib::expect_error "no spares" {no room to pad P2 by} {
        ringplan::route 3 $width $landings $runs {} $ylo $yhi
    }
    testlib::expect_error "P spare past the N runs" {no room to pad P2 by} {
        ringplan::route 3 $width $landings $runs [lindex $spares end] $ylo $yhi
    }
    testlib::expect_error "N spare past the P runs" {no room to pad N2 by} {
        ringplan::route 3 $width $landings $runs [lindex $spares 0] $ylo $yhi
    }
}

# ------------------------------------------------------------------------------
# Landing choice
# ------------------------------------------------------------------------------

testlib::test "ring plan landings: the real choice keeps its gaps and has the least key" {
    lassign [ring_plan_test::real] landings width tracks runs
    set chosen [ringplan::choose_landings $landings $runs]
    foreach pin $ringplan::channel {
        lassign [dict get $chosen $pin] x y
        if {![dict exists $landings $pin $y] || $x ni [dict get $landings $pin $y]} {
            error "$pin at ($x, $y) is no landing of the stage"
        }
    }
    set key [ring_plan_test::choice_key $chosen $runs]
    if {$key eq ""} {
        error "choice $chosen stands too near or has an output left of its input"
    }
    testlib::expect "key" $key [ring_plan_test::least_key $landings $runs]
    testlib::expect "jog of 15 stages" [dict get [ring_plan_test::real_plan 15] jog] [lindex $key 0]
}

testlib::test "ring plan landings: least longest jog, then closest spans, listed in either order" {
    set runs $ring_plan_test::runs
    set want {INP {2000 4420} INN {5000 4420} OUTP {4000 4420} OUTN {7000 4420}}
    foreach inputs {{3400 2000 4420 2000} {4420 2000 3400 2000}} outputs {{3500 4000} {4000 3500}} {
        set table [ring_plan_test::one_track 2000 5000 $outputs 7000]
        dict set table INP $inputs
        testlib::expect "INP $inputs, OUTP $outputs" [ringplan::choose_landings $table $runs] $want
    }
}

# Lists the near and the far x of one pin in both orders, which must take
# the far one, then the near one alone, which must fail.
proc ring_plan_test::expect_limit {what xs pin near far} {
    variable runs
    foreach listing [list [list $near $far] [list $far $near]] {
        dict set xs $pin $listing
        set chosen [ringplan::choose_landings [one_track {*}[dict values $xs]] $runs]
        testlib::expect "$what, listed $listing" [dict get $chosen $pin] [list $far 4420]
    }
    dict set xs $pin $near
    testlib::expect_error "$what, $near alone" {no four landings stand apart} {
        ringplan::choose_landings [one_track {*}[dict values $xs]] $runs
    }
}

testlib::test "ring plan landings: outputs 1500 nm right of their inputs, just past" {
    ring_plan_test::expect_limit "OUTP" {INP 2000 INN 5000 OUTP - OUTN 7000} OUTP 3499 3500
    ring_plan_test::expect_limit "OUTN" {INP 2000 INN 5000 OUTP 3500 OUTN -} OUTN 6499 6500
}

testlib::test "ring plan landings: landings 640 nm apart, just past" {
    ring_plan_test::expect_limit "INN" {INP 2000 INN - OUTP 4000 OUTN 5000} INN 2639 2640
    ring_plan_test::expect_limit "OUTN" {INP 2000 INN 2640 OUTP 4000 OUTN -} OUTN 4639 4640
}

testlib::test "ring plan landings: no four landings that stand apart fail" {
    set runs $ring_plan_test::runs
    testlib::expect_error "inputs 500 nm apart" {no four landings stand apart} {
        ringplan::choose_landings [ring_plan_test::one_track 2000 2500 5000 6000] $runs
    }
    testlib::expect_error "outputs left of the inputs" {no four landings stand apart} {
        ringplan::choose_landings [ring_plan_test::one_track 5000 7000 1000 3000] $runs
    }
}

testlib::test "ring plan landings: a missing pin or a garbled landing fails" {
    set runs $ring_plan_test::runs
    set table [ring_plan_test::one_track 2000 5000 3500 7000]
    dict unset table OUTN
    testlib::expect_error "no OUTN" {no landing for OUTN} {
        ringplan::choose_landings $table $runs
    }
    dict set table OUTN {}
    testlib::expect_error "OUTN empty" {no landing for OUTN} {
        ringplan::choose_landings $table $runs
    }
    testlib::expect_error "OUTP not a number" {non-numeric} {
        ringplan::choose_landings [ring_plan_test::one_track 2000 5000 abc 7000] $runs
    }
}

# ------------------------------------------------------------------------------
# Wiring limits on made-up tables
# ------------------------------------------------------------------------------

# Both outputs stand 5640 nm right of their inputs, so the wrap wires P3 and
# N3 pad behind their sources to 5640 - INP - INN from the fold wires' runs.
testlib::test "ring plan route: met4 space to a padded run, just past" {
    set runs  $ring_plan_test::runs
    set width $ring_plan_test::width
    set at [ring_plan_test::one_track 2000 3000 7640 8640]
    set plan [ring_plan_test::route3 $at]
    ring_plan_test::expect_plan "at the limit" $plan 3 $width $at $runs 1360 6800
    testlib::expect "least gap" [ring_plan_test::least_gap $plan met4] 640
    set past [ring_plan_test::one_track 2000 3001 7640 8641]
    set plan [ring_plan_test::route3 $past]
    ring_plan_test::expect_plan "1 nm past" $plan 3 $width $past $runs 1360 6800
    foreach wire [lrange [dict get $plan wires] end-1 end] {
        set pieces [lsearch -all -inline -index 0 [dict get $wire segments] met4]
        testlib::expect "1 nm past: [dict get $wire net] folds" [llength $pieces] 3
    }
}

testlib::test "ring plan route: a spare outside the band, just past" {
    set table [ring_plan_test::one_track 2000 3000 7640 8640]
    ring_plan_test::route3 $table {1360 6800}
    testlib::expect_error "below" {spare height 1359 outside 1360 to 6800} {
        ring_plan_test::route3 $table {1359 6800}
    }
    testlib::expect_error "above" {spare height 6801 outside 1360 to 6800} {
        ring_plan_test::route3 $table {1360 6801}
    }
}

# INP of stage 1 stands at the left end of the ring, ending N3, and OUTN of
# stage 2 at the right end, starting N2.
testlib::test "ring plan route: a landing in the keep-out, just past" {
    set runs  $ring_plan_test::runs
    set width $ring_plan_test::width
    foreach limit {{1200 8640} {2000 24560}} past {{1199 8640} {2000 24561}} net {N3 N2} {
        set table [ring_plan_test::one_track [lindex $limit 0] 3000 7640 [lindex $limit 1]]
        set plan [ring_plan_test::route3 $table]
        ring_plan_test::expect_plan "$net at the limit" $plan 3 $width $table $runs 1360 6800
        testlib::expect_error "$net 1 nm past" "$net lands inside the keep-out" {
            ring_plan_test::route3 [ring_plan_test::one_track [lindex $past 0] 3000 7640 \
                                        [lindex $past 1]]
        }
    }
}

# ------------------------------------------------------------------------------
# Shields
# ------------------------------------------------------------------------------

testlib::test "ring plan shields: 3, 7 and 15 stages, clear of every wire's met4" {
    lassign [ring_plan_test::real] landings width tracks runs spares shields
    foreach stages {3 7 15} {
        set plan [ring_plan_test::real_plan $stages]
        set straps [ringplan::strap_xs $plan $stages $width $ring_plan_test::strap]
        testlib::expect "$stages: straps" [llength $straps] $stages
        set ring_width [expr {$stages * $width}]
        set pieces [ringplan::shields $plan $shields $ring_width $straps]
        ring_plan_test::expect_clean "$stages stages" \
            [ring_plan_test::shield_problems $plan $pieces $ring_width $straps]
        foreach y $shields {
            if {[lsearch -index 0 $pieces $y] < 0} {
                error "$stages: no shield at $y"
            }
        }
    }
}

# One run from 10000 to 20000 leaves 1200..9360 and 20640..38800 free.
testlib::test "ring plan shields: a piece that no strap meets is left out, just past" {
    set plan {wires {{net P1 segments {{met4 10000 2040 20000 2040}}}}}
    testlib::expect "left strap" [ringplan::shields $plan {2040} 40000 {5000}] \
        {{2040 1200 9360 5000}}
    testlib::expect "at the limits" [ringplan::shields $plan {2040} 40000 {1840 8720 21280}] \
        {{2040 1200 9360 {1840 8720}} {2040 20640 38800 21280}}
    testlib::expect "1 nm past" [ringplan::shields $plan {2040} 40000 {1839 8721 21279}] {}
    set fold {wires {{net P1 segments {{met4 10000 1360 10000 2040}}}}}
    testlib::expect "across a fold" [ringplan::shields $fold {1700} 40000 {5000 30000}] \
        {{1700 1200 9360 5000} {1700 10640 38800 30000}}
}

testlib::test "ring plan shields: a strap next to a jog fails, just past" {
    lassign [ring_plan_test::real] landings width
    set plan [ring_plan_test::real_plan 3]
    testlib::expect "local 3000" [ringplan::strap_xs $plan 3 $width 3000] {3000 53120 59120}
    set jog [lindex [dict get $plan landings INP] 0]
    foreach side {-1 1} {
        set x [expr {$jog + $side * 640}]
        testlib::expect "640 nm" [llength [ringplan::strap_xs $plan 3 $width $x]] 3
        testlib::expect_error "639 nm" {comes near a jog} {
            ringplan::strap_xs $plan 3 $width [expr {$jog + $side * 639}]
        }
    }
}
