# ==============================================================================
# test_ring_stack.tcl : two rings stacked mirrored about their VSS rail
# ==============================================================================

source [file join $root lib ring_stack.tcl]

# Each test run works in its own folder, so that two runs at once do not
# delete each other's files. The folder is removed when every test passed.
namespace eval ringstack_test {
    variable root     $::root
    variable cases    [file join $::root tests cases ring_stack]
    variable work     [file join $::root build ring_stack tests run[pid]]
    variable built    [file join $::root build mag]
    variable rings    {ltg_ring 15 ltg_ring7 7}
    variable lambda   10
    variable offset   2600
    variable height   8160
    variable shift    340
    variable jobs     2
    variable klayout  klayout
    variable outcomes {}
    variable drc      {}
    variable done
    variable started
}

# Magic command prefix
proc ringstack_test::magic_command {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [list timeout 600 magic -dnull -noconsole -rcfile \
        [file join $pdk sky130A libs.tech magic sky130A.magicrc]]
}

# A small cell in work with met1 pieces and VSS labels, in file units of
# 5 nm. Each label is {layer x1 y1 x2 y2 port}.
proc ringstack_test::rail_case {name pieces labels} {
    set lines {magic "tech sky130A" "magscale 1 2" "timestamp 0" "<< metal1 >>"}
    foreach piece $pieces {
        lappend lines "rect $piece"
    }
    lappend lines "<< labels >>"
    set index 1
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 port
        lappend lines "rlabel $layer $x1 $y1 $x2 $y2 0 VSS"
        if {$port} {
            lappend lines "port $index nsew ground bidirectional"
            incr index
        }
    }
    lappend lines "<< end >>"
    return [write $name.mag [join $lines \n]\n]
}

# The extraction cases are kept as NAME.ext.txt, because .ext files are
# build output that git leaves out; they are read as NAME.ext in work.
proc ringstack_test::ext_cases {} {
    variable cases
    variable work
    set folder [file join $work ext_cases]
    file mkdir $folder
    set found 0
    foreach path [glob -nocomplain -directory $cases *.ext.txt] {
        file copy -force $path [file join $folder [file rootname [file tail $path]]]
        incr found
    }
    if {!$found} {
        error "ring stack: no extraction cases in $cases"
    }
    return $folder
}

# text file under work
proc ringstack_test::write {name text} {
    variable work
    file mkdir [file join $work cases]
    set path [file join $work cases $name]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# ------------------------------------------------------------------------------
# Stacking offset
# ------------------------------------------------------------------------------

testlib::test "ring stack offset: each built ring stacks at twice its VSS rail line" {
    dict for {ring stages} $ringstack_test::rings {
        set magpath [file join $ringstack_test::built $ring.mag]
        set mag [checklayout::mag_nm [checklayout::read_mag $magpath] $ringstack_test::lambda]
        testlib::expect "$ring rail" [ringstack::rail_span $mag] {1120 1480}
        testlib::expect "$ring offset" [ringstack::offset $magpath $ringstack_test::lambda] $ringstack_test::offset
    }
}

testlib::test "ring stack offset: the rail is the unbroken met1 run that holds the pin" {
    set pin {metal1 0 224 1000 252 1}

    # abutting and overlapping pieces
    set path [ringstack_test::rail_case abutting {{0 224 1000 234} {0 234 1000 290} {0 280 1000 296}
        {0 300 1000 320}} [list $pin]]
    testlib::expect "abutting" [ringstack::offset $path 10] 2600

    # a 5 nm break
    set path [ringstack_test::rail_case broken {{0 224 1000 234} {0 235 1000 296}} [list $pin]]
    testlib::expect_error "broken" {no met1 rail holds the VSS port label} {
        ringstack::offset $path 10
    }

    # pieces beside the pin's column
    set path [ringstack_test::rail_case column {{0 224 499 296} {501 224 1000 234}} [list $pin]]
    testlib::expect_error "column" {no met1 rail holds} {
        ringstack::offset $path 10
    }

    # flush pin, then 5 nm past
    set path [ringstack_test::rail_case flush {{0 224 1000 296}} {{metal1 0 224 1000 296 1}}]
    testlib::expect "flush" [ringstack::offset $path 10] 2600
    set path [ringstack_test::rail_case past {{0 224 1000 296}} {{metal1 0 224 1000 297 1}}]
    testlib::expect_error "past top" {no met1 rail holds .* 1.120 to 1.485 um} {
        ringstack::offset $path 10
    }
    set path [ringstack_test::rail_case below {{0 224 1000 296}} {{metal1 0 223 1000 252 1}}]
    testlib::expect_error "past bottom" {no met1 rail holds} {
        ringstack::offset $path 10
    }
}

testlib::test "ring stack offset: a missing, garbled or pinless layout fails" {
    set rail {{0 224 1000 296}}
    testlib::expect_error "missing" {layout file missing: .*no_such.mag} {
        ringstack::offset [file join $ringstack_test::cases no_such.mag] 10
    }

    # garbled and cut-short ring
    set fd [open [file join $ringstack_test::built ltg_ring7.mag]]
    set lines [split [read $fd] \n]
    close $fd
    set at [lsearch -exact $lines "<< metal1 >>"]
    if {$at < 0} {
        error "ltg_ring7.mag has no metal1 section"
    }
    incr at
    set garbled [lreplace $lines $at $at "rect 0 0 1O 20"]
    set path [ringstack_test::write garbled.mag [join $garbled \n]]
    testlib::expect_error "garbled" {line [0-9]+: cannot read 'rect 0 0 1O 20'} {
        ringstack::offset $path 10
    }
    set path [ringstack_test::write cut.mag [join [lrange $lines 0 $at] \n]]
    testlib::expect_error "cut short" {has no '<< end >>' line} {
        ringstack::offset $path 10
    }

    # wrong VSS pins
    set path [ringstack_test::rail_case nopin $rail {}]
    testlib::expect_error "no pin" {has 0 VSS port labels, not one} {
        ringstack::offset $path 10
    }
    set path [ringstack_test::rail_case noport $rail {{metal1 0 224 1000 252 0}}]
    testlib::expect_error "not a port" {has 0 VSS port labels, not one} {
        ringstack::offset $path 10
    }
    set path [ringstack_test::rail_case twice $rail {{metal1 0 224 1000 252 1} {metal1 0 270 1000 296 1}}]
    testlib::expect_error "two pins" {has 2 VSS port labels, not one} {
        ringstack::offset $path 10
    }
    set path [ringstack_test::rail_case metal2 $rail {{metal2 0 224 1000 252 1}}]
    testlib::expect_error "met2 pin" {label is on metal2, not on met1} {
        ringstack::offset $path 10
    }
    testlib::expect_error "lambda" {lambda '10.5' is not a whole number} {
        ringstack::offset [file join $ringstack_test::built ltg_ring7.mag] 10.5
    }
}

testlib::test "ring stack offset: an offset is positive and on the internal grid" {
    ringstack::check_offset 5 5
    ringstack::check_offset 2600 5
    foreach {offset pattern} {
        0     {is not a positive number}
        -5    {is not a positive number}
        x     {is not a positive number}
        2.6   {is not a positive number}
        2603  {not on the internal grid of 5 nm}
        2601  {not on the internal grid of 5 nm}
    } {
        testlib::expect_error "offset $offset" $pattern {
            ringstack::check_offset $offset 5
        }
    }
}

# ------------------------------------------------------------------------------
# Result of a Magic run
# ------------------------------------------------------------------------------

namespace eval ringstack_test {
    variable result [join {
        "ringstack: cell ltg_ring7 top stack orient mirrored"
        "ringstack: lambda 10"
        "ringstack: offset 2600"
        "ringstack: drc 4670 1140 4690 1170 Metal3 spacing < 60 (met3.2)"
        "ringstack: drc -10 1130 4690 1140 Metal3 spacing < 60 (met3.2)"
        "ringstack: drc_total 2"
        "ringstack: ext stack.ext"
        "ringstack: gds stack.gds"
        "ringstack: mag stack.mag"
        "ringstack: done"} \n]
}

# good result, lines edited
proc ringstack_test::edited {pattern replacement} {
    variable result
    set lines {}
    foreach line [split $result \n] {
        if {![regexp -- $pattern $line]} {
            lappend lines $line
        } elseif {$replacement ne "-"} {
            lappend lines $replacement
        }
    }
    return [join $lines \n]
}

testlib::test "ring stack result: reads a run and refuses a garbled or short one" {
    set result [ringstack::read_result $ringstack_test::result]
    testlib::expect "offset" [dict get $result offset] 2600
    testlib::expect "gds" [dict get $result gds] stack.gds
    testlib::expect "boxes" [lindex [dict get $result drc] 1] \
        {{Metal3 spacing < 60 (met3.2)} -10 1130 4690 1140}
    foreach {what pattern replacement message} {
        "no done"     {: done}          -   {ends before done}
        "total"       {drc_total}       "ringstack: drc_total 3"  {lists 2 DRC errors, its total says 3}
        "no total"    {drc_total}       -   {no drc_total line}
        "no ext"      {: ext}           -   {no ext line}
        "no gds"      {: gds}           -   {no gds line}
        "garbled box" {drc 4670}        "ringstack: drc 4670 1140 4690 Metal3 (met3.2)" {unparsed result line}
        "stray line"  {: lambda}        "Segmentation fault"  {unparsed result line 'Segmentation fault'}
        "Magic error" {: done}          "ringstack: error no layout nokit.mag" {Magic reported: no layout nokit.mag}
    } {
        testlib::expect_error $what $message {
            ringstack::read_result [ringstack_test::edited $pattern $replacement]
        }
    }
    testlib::expect_error "after done" {line after done} {
        ringstack::read_result "$ringstack_test::result\nringstack: drc_total 0"
    }
    testlib::expect_error "empty" {ends before done} {
        ringstack::read_result ""
    }
}

# ------------------------------------------------------------------------------
# Joined nets from small extractions
# ------------------------------------------------------------------------------

testlib::test "ring stack joins: rings that share VSS, or more, through subcell nodes" {
    set ports {P1 N1 VSS}
    foreach {top want} {
        stack_good   {{VSS VSS}}
        stack_join   {{P1 P1} {VSS VSS}}
        stack_short  {{{P1 VSS} VSS}}
        stack_inner  {{VSS VSS} {X1/a_5_5# X2/a_5_5#}}
    } {
        testlib::expect $top [ringstack::joins [ringstack_test::ext_cases] $top $ports] $want
    }
}

testlib::test "ring stack joins: a garbled or incomplete extraction fails" {
    set ports {P1 N1 VSS}
    foreach {top pattern} {
        stack_garbled   {line 8: unparsed 'merge "A/VSS" B/VSS 0 0'}
        stack_unknown   {line 9: unparsed 'label}
        stack_noport    {ring B \(ring_noport\) extracts ports .* missing 'N1'}
        stack_absent    {extraction file missing: .*gone.ext}
        stack_one       {holds instances 'A', not A and B}
        stack_empty     {stack_empty.ext has no tech line}
        stack_loop      {cell loop uses itself through stack_loop and loop}
        stack_nosuch    {extraction file missing: .*stack_nosuch.ext}
    } {
        testlib::expect_error $top $pattern {
            ringstack::joins [ringstack_test::ext_cases] $top $ports
        }
    }
    testlib::expect_error "extra port" {missing '', extra 'N1'} {
        ringstack::joins [ringstack_test::ext_cases] stack_good {P1 VSS}
    }
    testlib::expect "ports" [ringstack::ring_ports 2] {P1 N1 P2 N2 VBN VBP EN ENB VDDA VSS}
    testlib::expect_error "stages" {'0' is not a number of stages} {
        ringstack::ring_ports 0
    }
}

# ------------------------------------------------------------------------------
# KLayout reports
# ------------------------------------------------------------------------------

# report database for top with items of the given categories, in the form
# that KLayout writes
proc ringstack_test::lyrdb {top categories} {
    set lines [list {<?xml version="1.0" encoding="utf-8"?>} <report-database> \
        { <description>SKY130 DRC runset</description>} " <top-cell>$top</top-cell>" \
        { <categories>} {  <category>} {   <name>ct.2</name>} {  </category>} \
        { </categories>} { <items>}]
    foreach category $categories {
        lappend lines {  <item>} {   <tags/>} "   <category>'$category'</category>" \
            "   <cell>$top</cell>" {   <multiplicity>1</multiplicity>} {  </item>}
    }
    lappend lines { </items>} </report-database>
    return [join $lines \n]\n
}

testlib::test "ring stack KLayout: items counted by category, in both orders" {
    testlib::expect "none" [ringstack::read_lyrdb [ringstack_test::lyrdb stack {}] stack] {}
    testlib::expect "empty list" [ringstack::read_lyrdb [string map \
        [list " <items>\n </items>" " <items/>"] [ringstack_test::lyrdb stack {}]] stack] {}
    set want {ct.2 2 m4.2 1}
    foreach categories {{ct.2 m4.2 ct.2} {m4.2 ct.2 ct.2}} {
        testlib::expect $categories [ringstack::read_lyrdb \
            [ringstack_test::lyrdb stack $categories] stack] $want
    }
}

testlib::test "ring stack KLayout: a garbled, cut or foreign report fails" {
    set good [ringstack_test::lyrdb stack {ct.2 m4.2}]
    foreach {what text pattern} [list \
        "empty"          ""                                          {not a whole report} \
        "cut short"      [string range $good 0 end-30]               {not a whole report} \
        "item cut"       [string map {"</item>\n  <item>" ""} $good] {has 2 categories} \
        "item not closed" [string map {"  </item>\n </items>" " </items>"} $good] \
                                                                     {opens 2 items and closes 1} \
        "no category"    [string map {"<category>'m4.2'</category>" ""} $good] \
                                                                     {has 0 categories} \
        "no item list"   [string map {"<items>" "<list>" "</items>" "</list>"} $good] \
                                                                     {0 item lists} \
        "other top"      [ringstack_test::lyrdb other {}]           {top cell 'other', not 'stack'} \
        "no top"         [string map {"<top-cell>stack</top-cell>" ""} $good] \
                                                                     {names no top cell}] {
        testlib::expect_error $what $pattern {
            ringstack::read_lyrdb $text stack
        }
    }
    testlib::expect_error "no report" {KLayout wrote no report .*no_such.lyrdb} {
        ringstack::read_report [file join $ringstack_test::cases no_such.lyrdb] stack
    }
}

testlib::test "ring stack KLayout: the deck under PDK_ROOT, /opt/pdk without it" {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]
    unset -nocomplain ::env(PDK_ROOT)
    set args [ringstack::klayout_args in.gds out.lyrdb stack]
    set ::env(PDK_ROOT) /elsewhere
    set deck [ringstack::klayout_deck]
    unset ::env(PDK_ROOT)
    if {[llength $saved]} {
        set ::env(PDK_ROOT) [lindex $saved 0]
    }
    testlib::expect "arguments" $args [list -b -r /opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
        -rd input=in.gds -rd report=out.lyrdb -rd top_cell=stack -rd topcell=stack \
        -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1]
    testlib::expect "PDK_ROOT" $deck /elsewhere/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
}

# ------------------------------------------------------------------------------
# Magic and KLayout runs, two at a time
# ------------------------------------------------------------------------------

# one run on a pipe, its output copied to log
proc ringstack_test::start {name argv dir log} {
    variable done
    variable started
    set started($name) [::tcl::clock::milliseconds]
    set out [open $log w]
    set here [pwd]
    cd $dir
    set status [catch {open |[concat $argv [list < /dev/null 2>@1]] r} pipe]
    cd $here
    if {$status} {
        puts $out $pipe
        close $out
        set done($name) [list 1 $pipe]
        return
    }
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $out -translation binary
    fileevent $pipe readable [list ringstack_test::drain $name $pipe $out]
}

# log copy, exit noted
proc ringstack_test::drain {name pipe log} {
    variable done
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set done($name) [list $status $message]
}

# Runs queue, a list of name and job, at most limit at once. A job holds
# argv, dir and log. collect is called with the job, exit status and
# message, and each outcome is kept in the namespace variable store as
# {1 value seconds} or {0 message seconds}.
proc ringstack_test::schedule {queue limit collect store} {
    variable done
    variable started
    variable $store
    array unset done
    array set done {}
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < $limit && [llength $queue]} {
            set queue [lassign $queue name job]
            dict set running $name $job
            start $name [dict get $job argv] [dict get $job dir] [dict get $job log]
        }
        if {![array size done]} {
            vwait [namespace current]::done
        }
        foreach name [array names done] {
            lassign $done($name) status message
            unset done($name)
            set job [dict get $running $name]
            dict unset running $name
            set seconds [expr {([::tcl::clock::milliseconds] - $started($name)) / 1000.0}]
            if {[catch {{*}$collect $job $status $message} value]} {
                dict set $store $name [list 0 $value $seconds]
            } else {
                dict set $store $name [list 1 $value $seconds]
            }
        }
    }
}

# result, joins and transforms
proc ringstack_test::collect {job status message} {
    variable rings
    set dir [dict get $job dir]
    set log [dict get $job log]
    set path [file join $dir result.txt]
    if {![file exists $path]} {
        error "ring stack: Magic wrote no result ($message); see $log"
    }
    set fd [open $path]
    set result [ringstack::read_result [read $fd]]
    close $fd
    if {$status} {
        error "ring stack: Magic failed ($message); see $log"
    }
    set ports [ringstack::ring_ports [dict get $rings [dict get $job ring]]]
    dict set result joins [ringstack::joins $dir [dict get $result top] $ports]
    dict set result transforms [ringstack::transforms \
        [file join $dir [dict get $result mag]] [dict get $result lambda]]
    return $result
}

# Runs jobs, a dict of name to {ring orient shift ?magpath? ?command?}, at
# most limit at once, and keeps each outcome in outcomes.
proc ringstack_test::run_jobs {jobs limit} {
    variable work
    variable root
    variable built
    set queue {}
    dict for {name spec} $jobs {
        lassign $spec ring orient shift magpath command
        if {$magpath eq ""} {
            set magpath [file join $built $ring.mag]
        }
        if {$command eq ""} {
            set command [magic_command]
        }
        set dir [file join $work $name]
        file delete -force $dir
        file mkdir $dir
        set script [file join $dir run.tcl]
        set fd [open $script w]
        puts $fd [list source [file join $root lib ring_stack.tcl]]
        puts $fd "if {\[catch {[list ringstack::check_run $magpath stack_$name $orient $shift $dir]}\]} {"
        puts $fd "    exit 1"
        puts $fd "}"
        puts $fd "quit -noprompt"
        close $fd
        lappend queue $name [dict create ring $ring dir $dir log [file join $dir magic.log] \
            argv [concat $command [list $script]]]
    }
    schedule $queue $limit ringstack_test::collect outcomes
}

# item counts of a finished KLayout run
proc ringstack_test::collect_drc {job status message} {
    if {$status} {
        error "ring stack: KLayout failed ($message); see [dict get $job log]"
    }
    return [ringstack::read_report [dict get $job report] [dict get $job top]]
}

# Runs KLayout's deck on the GDS of Magic runs, a dict of name to
# {arrangement ?command? ?gds?}, at most limit at once, and keeps each
# outcome in drc. A run whose arrangement did not finish has no GDS to read.
proc ringstack_test::run_drc {runs limit} {
    variable work
    variable klayout
    variable outcomes
    variable drc
    set queue {}
    dict for {name spec} $runs {
        lassign $spec arrangement command gds
        if {$command eq ""} {
            set command [list $klayout]
        }
        lassign [dict get $outcomes $arrangement] ok result
        if {!$ok} {
            dict set drc $name [list 0 "ring stack: no GDS, since $arrangement did not\
                finish: $result" 0]
            continue
        }
        set top [dict get $result top]
        if {$gds eq ""} {
            set gds [file join $work $arrangement [dict get $result gds]]
        }
        set dir [file join $work drc_$name]
        file delete -force $dir
        file mkdir $dir
        set report [file join $dir drc.lyrdb]
        lappend queue $name [dict create dir $dir log [file join $dir klayout.log] \
            top $top report $report \
            argv [concat $command [ringstack::klayout_args $gds $report $top]]]
    }
    schedule $queue $limit ringstack_test::collect_drc drc
}

# result or its error
proc ringstack_test::outcome {name} {
    variable outcomes
    lassign [dict get $outcomes $name] ok value
    if {!$ok} {
        error $value
    }
    return $value
}

# KLayout item counts or their error
proc ringstack_test::drc_outcome {name} {
    variable drc
    lassign [dict get $drc $name] ok value
    if {!$ok} {
        error $value
    }
    return $value
}

# DRC boxes and joins
proc ringstack_test::describe {result} {
    set rules [dict create]
    foreach error [dict get $result drc] {
        lassign $error text x1 y1 x2 y2
        dict lappend rules $text [format "(%s,%s)-(%s,%s)" [checklayout::um $x1] \
            [checklayout::um $y1] [checklayout::um $x2] [checklayout::um $y2]]
    }
    set lines [list "[llength [dict get $result drc]] DRC errors"]
    dict for {text boxes} $rules {
        lappend lines "  $text: [llength $boxes] at [join $boxes {, }]"
    }
    lappend lines "joins (ring A nets, ring B nets): [dict get $result joins]"
    return [join $lines \n]
}

# one line an arrangement
proc ringstack_test::summary {name} {
    variable outcomes
    lassign [dict get $outcomes $name] ok value seconds
    if {!$ok} {
        return "ring stack: $name did not finish: [lindex [split $value \n] 0]"
    }
    set rules [dict create]
    foreach error [dict get $value drc] {
        set text [lindex $error 0]
        regexp {\(([^()]+)\)$} $text -> text
        dict incr rules $text
    }
    set joins {}
    foreach join [dict get $value joins] {
        lassign $join a b
        if {[llength $a] + [llength $b] > 4} {
            lappend joins "[llength $a] nets of A with [llength $b] of B"
        } else {
            lappend joins "[join $a ,]-[join $b ,]"
        }
    }
    return [format "ring stack: %s at %s um: %d DRC errors {%s}; joins {%s}; Magic %.1f s" \
        $name [checklayout::um [dict get $value offset]] [llength [dict get $value drc]] \
        $rules [join $joins "; "] $seconds]
}

# arrangements of each ring
namespace eval ringstack_test {
    variable arrangements {}
    dict for {ring stages} $rings {
        dict set arrangements ${ring}_mirrored [list $ring mirrored 0]
        dict set arrangements ${ring}_shifted   [list $ring mirrored -$shift]
        dict set arrangements ${ring}_upright  [list $ring upright 0]
    }

    # runs that must fail
    dict set arrangements offgrid  [list ltg_ring7 mirrored 3]
    dict set arrangements missing  [list ltg_ring7 mirrored 0 [file join $cases no_such.mag]]
    dict set arrangements garbled  [list ltg_ring7 mirrored 0 [file join $work cases garbled.mag]]
    dict set arrangements false    [list ltg_ring7 mirrored 0 "" {false}]
    dict set arrangements tclsh    [list ltg_ring7 mirrored 0 "" {tclsh}]
    dict set arrangements absent   [list ltg_ring7 mirrored 0 "" [list [file join $work nomagic]]]
}
ringstack_test::run_jobs $ringstack_test::arrangements $ringstack_test::jobs
foreach name [dict keys $ringstack_test::arrangements] {
    puts [ringstack_test::summary $name]
}

# Stand-in for KLayout, run by tclsh with a mode before KLayout's arguments:
# a clean report and then a crash, a garbled report, or no report at all.
ringstack_test::write fake_klayout.tcl {
    set mode [lindex $argv 0]
    foreach arg $argv {
        regexp {^report=(.*)$} $arg -> report
        regexp {^top_cell=(.*)$} $arg -> top
    }
    set text "<?xml version=\"1.0\"?>\n<report-database>\n <top-cell>$top</top-cell>\n"
    append text " <items>\n </items>\n</report-database>\n"
    if {$mode eq "garbled"} {
        set text [string range $text 0 end-20]
    }
    if {$mode ne "none"} {
        set fd [open $report w]
        puts -nonewline $fd $text
        close $fd
    }
    if {$mode eq "crash"} {
        exec kill -SEGV [pid]
    }
}

# KLayout runs of the mirrored and shifted stacks, and runs that must fail
namespace eval ringstack_test {
    variable checks {}
    dict for {ring stages} $rings {
        dict set checks ${ring}_mirrored [list ${ring}_mirrored]
        dict set checks ${ring}_shifted   [list ${ring}_shifted]
    }
    set fake [list tclsh [file join $work cases fake_klayout.tcl]]
    dict set checks noklayout [list ltg_ring7_mirrored [list [file join $work noklayout]]]
    dict set checks nogds     [list ltg_ring7_mirrored "" [file join $work no_such.gds]]
    dict set checks crash     [list ltg_ring7_mirrored [concat $fake crash]]
    dict set checks garbled   [list ltg_ring7_mirrored [concat $fake garbled]]
    dict set checks noreport  [list ltg_ring7_mirrored [concat $fake none]]
    dict set checks nomagic   [list offgrid]
}
ringstack_test::run_drc $ringstack_test::checks $ringstack_test::jobs
dict for {name outcome} $ringstack_test::drc {
    lassign $outcome ok value seconds
    if {$ok} {
        set total [tcl::mathop::+ 0 {*}[dict values $value]]
        puts [format "ring stack: %s in KLayout: %d items {%s}; %.1f s" $name $total $value $seconds]
    } else {
        puts "ring stack: $name in KLayout did not finish: [lindex [split $value \n] 0]"
    }
}

# ------------------------------------------------------------------------------
# Stacked rings in Magic
# ------------------------------------------------------------------------------

dict for {ring stages} $ringstack_test::rings {
    testlib::test "ring stack: $ring B is written flipped about the VSS rail line" {
        set result [ringstack_test::outcome ${ring}_mirrored]
        testlib::expect "lambda" [dict get $result lambda] $ringstack_test::lambda
        testlib::expect "offset" [dict get $result offset] $ringstack_test::offset
        testlib::expect "transforms" [dict get $result transforms] \
            [list A {1 0 0 0 1 0} B [list 1 0 0 0 -1 $ringstack_test::offset]]
    }

    testlib::test "ring stack: $ring stacked mirrored is clean in full DRC" {
        set result [ringstack_test::outcome ${ring}_mirrored]
        if {[llength [dict get $result drc]]} {
            error [ringstack_test::describe $result]
        }
    }

    testlib::test "ring stack: $ring stacked mirrored joins only VSS to VSS" {
        set result [ringstack_test::outcome ${ring}_mirrored]
        if {[dict get $result joins] ne {{VSS VSS}}} {
            error [ringstack_test::describe $result]
        }
    }

    testlib::test "ring stack: $ring shifted 0.34 um from its place reports DRC errors or a join" {
        set result [ringstack_test::outcome ${ring}_shifted]
        testlib::expect "B" [dict get $result transforms B] \
            [list 1 0 0 0 -1 [expr {$ringstack_test::offset - $ringstack_test::shift}]]
        if {![llength [dict get $result drc]] && [dict get $result joins] eq {{VSS VSS}}} {
            error "the shifted stack passes: [ringstack_test::describe $result]"
        }
    }

    testlib::test "ring stack: $ring with B upright reports DRC errors or a join" {
        set result [ringstack_test::outcome ${ring}_upright]
        testlib::expect "B" [dict get $result transforms B] \
            [list 1 0 0 0 1 [expr {$ringstack_test::offset - $ringstack_test::height}]]
        if {![llength [dict get $result drc]] && [dict get $result joins] eq {{VSS VSS}}} {
            error "the upright stack passes: [ringstack_test::describe $result]"
        }
    }
}

dict for {ring stages} $ringstack_test::rings {
    testlib::test "ring stack: $ring stacked mirrored is clean in KLayout's DRC deck" {
        set counts [ringstack_test::drc_outcome ${ring}_mirrored]
        if {[dict size $counts]} {
            error "KLayout items by category: $counts"
        }
    }

    testlib::test "ring stack: $ring shifted 0.34 um from its place fails KLayout's DRC deck" {
        set counts [ringstack_test::drc_outcome ${ring}_shifted]
        if {![dict size $counts]} {
            error "KLayout reports no item for the shifted stack"
        }
    }
}

testlib::test "ring stack: KLayout missing or crashed, or its report missing or garbled, fails" {
    foreach {name pattern} {
        noklayout {KLayout failed \(couldn't execute .*noklayout}
        nogds     {KLayout failed \(}
        crash     {KLayout failed \(.*(killed|SIGSEGV|segmentation)}
        garbled   {not a whole report database}
        noreport  {KLayout wrote no report}
        nomagic   {no GDS, since offgrid did not finish}
    } {
        testlib::expect_error $name $pattern {
            ringstack_test::drc_outcome $name
        }
    }
}

testlib::test "ring stack: an offset off the internal grid fails in Magic" {
    testlib::expect_error "offgrid" {Magic reported: .*offset 2603 nm is not on the internal grid of 5 nm} {
        ringstack_test::outcome offgrid
    }
}

testlib::test "ring stack: a missing or garbled layout fails in Magic" {
    testlib::expect_error "missing" {Magic reported: .*layout file missing: .*no_such.mag} {
        ringstack_test::outcome missing
    }
    testlib::expect_error "garbled" {Magic reported: .*cannot read 'rect 0 0 1O 20'} {
        ringstack_test::outcome garbled
    }
}

testlib::test "ring stack: a command that is not Magic fails" {
    testlib::expect_error "false" {Magic wrote no result} {
        ringstack_test::outcome false
    }
    testlib::expect_error "tclsh" {Magic reported: .*invalid command name} {
        ringstack_test::outcome tclsh
    }
    testlib::expect_error "absent" {Magic wrote no result \(couldn't execute} {
        ringstack_test::outcome absent
    }
}

# ------------------------------------------------------------------------------
# Clean-up
# ------------------------------------------------------------------------------

if {![llength [lsearch -all -glob $testlib::failed "ring stack*"]]} {
    file delete -force $ringstack_test::work
} else {
    puts "ring stack: test files kept in $ringstack_test::work"
}
