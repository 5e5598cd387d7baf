# ==============================================================================
# placement.tcl : library cell beside kit standard cells, clean or not
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] check_layout.tcl]

namespace eval placement {
    variable here [file dirname [file normalize [info script]]]
    variable done
    variable ticks 0
    variable root [file dirname $here]
    variable sides {top bottom left right}

    # DRC errors farther than this (um) from every kit cell are not caused by
    # them. The widest rule between the two, nwell.8, reaches 2.19 um past
    # a kit cell's edge.
    variable guard 3.0

    # how much closer than its gap a side must fail (um)
    variable closer_by 0.5
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Whole text of a file; what names it in the error when it is missing.
proc placement::text_of {path what} {
    if {![file exists $path]} {
        error "placement: no $what $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Outline of a cell from its LEF (SIZE, with the origin at 0 0).
proc placement::outline {lef cell} {
    set text [text_of $lef LEF]

    # The macro is cut out line by line. A non-greedy regexp over the whole
    # text took 70 s on a LEF of 160 kB.
    set body ""
    set inside 0
    set ended 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {$words eq [list MACRO $cell]}]
        } elseif {$words eq [list END $cell]} {
            set ended 1
            break
        } else {
            append body \n $line
        }
    }
    if {!$ended} {
        error "placement: $lef has no MACRO $cell"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h] ||
        ![string is double -strict $w] || ![string is double -strict $h] ||
        $w <= 0 || $h <= 0} {
        error "placement: no readable SIZE for $cell in $lef"
    }
    if {[regexp {\n\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $body -> ox oy] &&
        (abs($ox) > 1e-9 || abs($oy) > 1e-9)} {
        error "placement: $cell has its origin at $ox $oy, not 0 0"
    }
    return [list $w $h]
}

# Stated gap of each side and what the case 0.5 um closer must report:
# lines "side gap expect ...", each expect being "join", "hv_lv" or a DRC
# rule name, as placement::reports reads them.
proc placement::read_sides {path} {
    variable sides
    set lines [split [text_of $path "side table"] \n]
    set result {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words side gap
        set expect [lrange $words 2 end]
        if {$side ni $sides || ![string is double -strict $gap] || $gap < 0 ||
            ![llength $expect]} {
            error "placement: unparsed line '$line' in $path"
        }
        if {[dict exists $result $side]} {
            error "placement: side $side twice in $path"
        }
        dict set result $side [dict create gap $gap expect $expect]
    }
    foreach side $sides {
        if {![dict exists $result $side]} {
            error "placement: no $side side in $path"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Magic's result file
# ------------------------------------------------------------------------------

# Reads the lines that placement_magic.tcl writes. Every line must be
# understood, both phases must be complete, and the file must end in done.
proc placement::parse_result {text} {
    set result [dict create phases {}]
    set done 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$done} {
            error "placement: line after done: '$line'"
        }
        if {![regexp {^placement: (\S+)\s*(.*)$} $line -> key rest]} {
            error "placement: unparsed line '$line'"
        }
        set words [regexp -all -inline {\S+} $rest]
        switch -- $key {
            cell {
                lassign $words cell - side - gap
                if {[llength $words] != 5 || [lindex $words 1] ne "side" ||
                    [lindex $words 3] ne "gap" || ![string is double -strict $gap]} {
                    error "placement: unparsed line '$line'"
                }
                dict set result cell $cell
                dict set result side $side
                dict set result gap $gap
            }
            bbox {
                if {[llength $words] != 4 || ![string is list $words]} {
                    error "placement: unparsed line '$line'"
                }
                foreach v $words {
                    if {![string is double -strict $v]} {
                        error "placement: unparsed line '$line'"
                    }
                }
                dict set result bbox $words
            }
            kit {
                lassign $words tap tw th inv iw ih
                if {[llength $words] != 6 || $tap ne "tap" || $inv ne "inv" ||
                    [llength [lsearch -all -not -regexp [list $tw $th $iw $ih] {^[0-9.]+$}]]} {
                    error "placement: unparsed line '$line'"
                }
                dict set result kit $words
            }
            phase {
                lassign $words phase what count
                if {[llength $words] != 3 || $what ne "kit" ||
                    ![string is integer -strict $count] || $count < 1} {
                    error "placement: unparsed line '$line'"
                }
                dict set result phases $phase [dict create kit $count drc {} where {} \
                    total "" ext "" area {} boxes {}]
            }
            kit_area {
                set words [lassign $words phase]
                if {[llength $words] != 4 || ![numbers $words]} {
                    error "placement: unparsed line '$line'"
                }
                need_phase $result $phase $line
                dict set result phases $phase area $words
            }
            box {
                set num {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
                if {![regexp "^(\\S+)\\s+$num\\s+$num\\s+$num\\s+$num\\s+(.+)\$" \
                          $rest -> phase x1 y1 x2 y2 text] || ![numbers [list $x1 $y1 $x2 $y2]]} {
                    error "placement: unparsed line '$line'"
                }
                need_phase $result $phase $line
                set data [dict get $result phases $phase]
                dict lappend data boxes [list $x1 $y1 $x2 $y2 $text]
                dict set result phases $phase $data
            }
            drc {
                set num {(-?[0-9.]+)}
                if {![regexp "^(\\S+)\\s+(\\d+)\\s+$num\\s+$num\\s+$num\\s+$num\\s+(.+)\$" \
                          $rest -> phase count x1 y1 x2 y2 text]} {
                    error "placement: unparsed line '$line'"
                }
                need_phase $result $phase $line
                set data [dict get $result phases $phase]
                dict lappend data drc $text $count
                dict lappend data where $text [list $x1 $y1 $x2 $y2]
                dict set result phases $phase $data
            }
            drc_total {
                lassign $words phase count
                if {[llength $words] != 2 || ![string is integer -strict $count]} {
                    error "placement: unparsed line '$line'"
                }
                need_phase $result $phase $line
                dict set result phases $phase total $count
            }
            ext {
                lassign $words phase file
                if {[llength $words] != 2} {
                    error "placement: unparsed line '$line'"
                }
                need_phase $result $phase $line
                dict set result phases $phase ext $file
            }
            error {
                error "placement: Magic reported: $rest"
            }
            done {
                set done 1
            }
            default {
                error "placement: unparsed line '$line'"
            }
        }
    }
    if {!$done} {
        error "placement: the result ends before done"
    }
    foreach key {cell side gap bbox} {
        if {![dict exists $result $key]} {
            error "placement: the result has no $key line"
        }
    }
    if {[lsort [dict keys [dict get $result phases]]] ne {a b}} {
        error "placement: the result does not hold phases a and b"
    }
    dict for {phase data} [dict get $result phases] {
        set sum 0
        foreach {text count} [dict get $data drc] {
            incr sum $count
        }
        if {[dict get $data total] eq "" || [dict get $data ext] eq "" ||
            ![llength [dict get $data area]]} {
            error "placement: phase $phase has no drc_total, ext or kit_area line"
        }
        if {$sum != [dict get $data total]} {
            error "placement: phase $phase lists $sum DRC errors, total says [dict get $data total]"
        }
        if {[llength [dict get $data boxes]] != $sum} {
            error "placement: phase $phase has [llength [dict get $data boxes]] error boxes\
                   for $sum DRC errors"
        }
    }
    return $result
}

proc placement::numbers {values} {
    foreach v $values {
        if {![string is double -strict $v]} {
            return 0
        }
    }
    return 1
}

proc placement::need_phase {result phase line} {
    if {![dict exists $result phases $phase]} {
        error "placement: line for an unknown phase: '$line'"
    }
}

# ------------------------------------------------------------------------------
# Joined nets from the top cell's extraction
# ------------------------------------------------------------------------------

# Groups of nodes that a top cell's .ext joins by its merge lines, and the
# groups that hold a node of instance lib and a node of a kit instance.
# Returns a list of {lib_nodes kit_nodes}. kits is the number of kit
# instances that the .ext must hold.
proc placement::ext_joins {text kits} {
    set uses {}
    set parent {}
    foreach line [split $text \n] {
        if {[string match "use *" $line]} {
            if {![regexp {^use\s+(\S+)\s+(\S+)\s} $line -> master id]} {
                error "placement: unparsed use line '$line'"
            }
            dict set uses $id $master
        } elseif {[string match "merge *" $line]} {
            if {![regexp {^merge\s+"([^"]+)"\s+"([^"]+)"} $line -> a b]} {
                error "placement: unparsed merge line '$line'"
            }
            foreach node [list $a $b] {
                if {![dict exists $parent $node]} {
                    dict set parent $node $node
                }
            }
            checklayout::union parent $a $b
        }
    }
    if {![dict exists $uses lib]} {
        error "placement: the extraction holds no library instance"
    }
    set found [llength [lsearch -all -glob [dict keys $uses] kit_*]]
    if {$found != $kits} {
        error "placement: the extraction holds $found kit instances, the arrangement $kits"
    }
    set groups {}
    foreach node [dict keys $parent] {
        dict lappend groups [checklayout::find parent $node] $node
    }
    set joins {}
    dict for {root nodes} $groups {
        set lib [lsort [lsearch -all -inline -glob $nodes lib/*]]
        set kit [lsort [lsearch -all -inline -glob $nodes kit_*/*]]
        if {[llength $lib] && [llength $kit]} {
            lappend joins [list $lib $kit]
        }
    }
    return $joins
}

# ------------------------------------------------------------------------------
# One arrangement
# ------------------------------------------------------------------------------

# Run folder and Magic script of one arrangement, as a job for launch and
# collect. Options: -gds, -lef, -kit (kit library name), -dir (run folder),
# -magic (command prefix).
proc placement::prepare {cell side gap args} {
    variable root
    variable here
    if {![string is double -strict $gap] || $gap < 0} {
        error "placement: gap '$gap' is not a length of 0 or more"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set opts [dict create \
        -gds   [file join $root build gds $cell.gds] \
        -lef   [file join $root cells $cell $cell.lef] \
        -kit   sky130_fd_sc_hd \
        -dir   [file join $root build placement $cell [format %s_%.3f $side $gap]] \
        -magic [list magic -dnull -noconsole -rcfile \
                    [file join $pdk sky130A libs.tech magic sky130A.magicrc]]]
    foreach {key value} $args {
        if {![dict exists $opts $key]} {
            error "placement::run: unknown option $key"
        }
        dict set opts $key $value
    }
    lassign [outline [dict get $opts -lef] $cell] width height
    set kit [dict get $opts -kit]
    set dir [dict get $opts -dir]
    file delete -force $dir
    file mkdir $dir

    # parameters for the Magic side
    set param [dict create \
        cell   $cell \
        gds    [file normalize [dict get $opts -gds]] \
        width  $width \
        height $height \
        side   $side \
        gap    [format %.3f $gap] \
        kitdir [file join $pdk sky130A libs.ref $kit mag] \
        tap    ${kit}__tapvpwrvgnd_1 \
        inv    ${kit}__inv_1 \
        out    [file normalize $dir]]
    set script [file join $dir place.tcl]
    set fd [open $script w]
    puts $fd "array set param [list $param]"
    puts $fd "source [list [file join $here placement_magic.tcl]]"
    close $fd
    return [dict create \
        cell    $cell \
        width   $width \
        height  $height \
        dir     $dir \
        log     [file join $dir magic.log] \
        command [concat [dict get $opts -magic] [list $script]]]
}

# Starts a job's Magic run on a pipe that copies its output to the log.
# When the run ends, done(index) holds its exit as {status message}.
proc placement::launch {index job} {
    variable done
    set log [open [dict get $job log] w]
    if {[catch {open |[concat [dict get $job command] [list < /dev/null 2>@1]] r} pipe]} {
        puts $log $pipe
        close $log
        set done($index) [list 1 $pipe]
        return
    }
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $pipe readable [list [namespace current]::drain $index $pipe $log]
}

proc placement::drain {index pipe log} {
    variable done
    variable ticks
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set done($index) [list $status $message]
    incr ticks
}

# Reads a finished job's result and extraction, and returns the parsed
# result with each phase's joins.
proc placement::collect {job status message} {
    set dir [dict get $job dir]
    set log [dict get $job log]
    set resfile [file join $dir result.txt]
    if {![file exists $resfile]} {
        error "placement: Magic wrote no result ($message); see $log"
    }
    set result [parse_result [text_of $resfile result]]
    if {$status} {
        error "placement: Magic failed ($message); see $log"
    }

    # Errors far from every kit cell cannot come from the kit cells. They
    # stop the run, so that they do not move the least gap.
    variable guard
    set far [far_errors $result $guard]
    if {[llength $far]} {
        lassign [lindex $far 0] phase distance text
        error [format "placement: %d DRC errors lie more than %.1f um from every kit\
            cell, up to %.2f um (phase %s, %s); they cannot come from the kit\
            cells, so the arrangement is not judged; see %s" \
            [llength $far] $guard $distance $phase $text $log]
    }

    # the library cell must lie inside its LEF outline
    set width  [dict get $job width]
    set height [dict get $job height]
    lassign [dict get $result bbox] x1 y1 x2 y2
    if {$x1 < -1e-6 || $y1 < -1e-6 || $x2 > $width + 1e-6 || $y2 > $height + 1e-6} {
        error "placement: [dict get $job cell] reaches $x1 $y1 $x2 $y2,\
               outside its $width x $height outline"
    }

    dict for {phase data} [dict get $result phases] {
        set ext [text_of [file join $dir [dict get $data ext]] extraction]
        dict set result phases $phase joins [ext_joins $ext [dict get $data kit]]
    }
    return $result
}

# Runs arrangements, each a list {cell side gap ?option value ...?}, with
# at most jobs Magic runs at once. Returns, in the order given, {1 result}
# for each that ran and {0 message} for each that failed.
proc placement::run_all {requests {jobs 1}} {
    variable done
    variable ticks 0
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "placement::run_all: jobs '$jobs' is not a count of 1 or more"
    }
    array unset done
    array set done {}
    set outcome {}
    set queue {}
    set index 0
    foreach request $requests {
        if {[catch {prepare {*}$request} job]} {
            dict set outcome $index [list 0 $job]
        } else {
            lappend queue $index $job
        }
        incr index
    }

    # pool of Magic runs
    set started {}
    set running 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue k job]
            dict set started $k $job
            incr running
            launch $k $job
        }
        if {![array size done]} {
            vwait [namespace current]::ticks
        }
        foreach k [array names done] {
            lassign $done($k) status message
            unset done($k)
            incr running -1
            if {[catch {collect [dict get $started $k] $status $message} value]} {
                dict set outcome $k [list 0 $value]
            } else {
                dict set outcome $k [list 1 $value]
            }
        }
    }
    set result {}
    for {set k 0} {$k < $index} {incr k} {
        lappend result [dict get $outcome $k]
    }
    return $result
}

# Places cell at gap from kit cells on one side, in both phases, and returns
# the parsed result with each phase's joins. Options as for prepare.
proc placement::run {cell side gap args} {
    lassign [lindex [run_all [list [list $cell $side $gap {*}$args]]] 0] ok value
    if {!$ok} {
        error $value
    }
    return $value
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

# DRC errors that lie farther than guard um from the kit cells' area of
# their phase, as {phase distance text}, the farthest first.
proc placement::far_errors {result guard} {
    set far {}
    dict for {phase data} [dict get $result phases] {
        lassign [dict get $data area] kx1 ky1 kx2 ky2
        foreach box [dict get $data boxes] {
            lassign $box x1 y1 x2 y2 text
            set dx [expr {max(0.0, $kx1 - $x2, $x1 - $kx2)}]
            set dy [expr {max(0.0, $ky1 - $y2, $y1 - $ky2)}]
            set distance [expr {hypot($dx, $dy)}]
            if {$distance > $guard + 1e-9} {
                lappend far [list $phase $distance $text]
            }
        }
    }
    return [lsort -real -decreasing -index 1 $far]
}

# Sums both phases: DRC error count, rule names, HV-to-LV n-well spacing
# errors, the rules of all other errors, and joined nets. Clean means no
# DRC error and no join.
proc placement::judge {result} {
    set errors 0
    set rules {}
    set others {}
    set hv_lv 0
    set joins {}
    dict for {phase data} [dict get $result phases] {
        incr errors [dict get $data total]
        foreach {text count} [dict get $data drc] {
            if {![regexp {\(([^()]+)\)\s*$} $text -> rule]} {
                set rule $text
            }
            lappend rules $rule
            if {[regexp {HV nwell to LV nwell} $text]} {
                incr hv_lv $count
            } else {
                lappend others $rule
            }
        }
        foreach join [dict get $data joins] {
            lappend joins [concat $phase $join]
        }
    }
    return [dict create \
        clean  [expr {$errors == 0 && ![llength $joins]}] \
        errors $errors \
        rules  [lsort -unique $rules] \
        others [lsort -unique $others] \
        hv_lv  $hv_lv \
        joins  $joins]
}

# 1 when a verdict reports every expected item: "join" for a joined net,
# "hv_lv" for the HV-to-LV n-well spacing error, else a DRC rule name.
proc placement::reports {verdict expect} {
    foreach item $expect {
        switch -- $item {
            join  { if {![llength [dict get $verdict joins]]} { return 0 } }
            hv_lv { if {[dict get $verdict hv_lv] == 0} { return 0 } }
            default {
                if {$item ni [dict get $verdict rules]} { return 0 }
            }
        }
    }
    return 1
}

# Words for what a verdict that is not clean reports, as reports reads
# them. A join gives join, the HV-to-LV n-well spacing gives hv_lv, and
# every other DRC error gives its rule.
proc placement::expect_words {verdict} {
    if {[dict get $verdict clean]} {
        error "placement: a clean arrangement reports nothing"
    }
    set words {}
    if {[llength [dict get $verdict joins]]} {
        lappend words join
    }
    if {[dict get $verdict hv_lv] > 0} {
        lappend words hv_lv
    }
    return [concat $words [dict get $verdict others]]
}

# One line a verdict, for logs and the search's report.
proc placement::describe {verdict} {
    if {[dict get $verdict clean]} {
        return clean
    }
    set text "[dict get $verdict errors] DRC errors"
    if {[llength [dict get $verdict rules]]} {
        append text " ([join [dict get $verdict rules] {, }])"
    }
    foreach join [dict get $verdict joins] {
        lassign $join phase lib kit
        set ports {}
        foreach node $kit {
            lappend ports [lindex [split $node /] end]
        }

        # names inside the library cell's subcells only counted
        set own [lsearch -all -inline -regexp $lib {^[^/]+/[^/]+$}]
        set deeper [expr {[llength $lib] - [llength $own]}]
        if {[llength $own] && $deeper} {
            set names "[join $own { }] (and $deeper subcell nodes)"
        } else {
            set names [join $lib { }]
        }
        append text "; phase $phase joins $names with\
                     [llength $kit] kit nodes ([join [lsort -unique $ports] {, }])"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Least clean gap
# ------------------------------------------------------------------------------

# Least gap on a grid of resolution such that the arrangement is clean there
# and at every coarse step above it up to hi. clean is a command prefix
# called with a gap that returns 1 or 0. The coarse scan runs down from hi,
# and the last coarse step is cut in half down to the resolution, so a clean
# island inside one coarse step under the least gap is not seen.
proc placement::least_gap {clean lo hi step resolution} {
    foreach {name v} [list lo $lo hi $hi step $step resolution $resolution] {
        if {![string is double -strict $v]} {
            error "placement::least_gap: $name '$v' is not a number"
        }
    }
    if {$step <= 0 || $resolution <= 0 || $hi < $lo} {
        error "placement::least_gap: needs lo <= hi and positive steps"
    }
    set n [expr {round(($hi - $lo) / $resolution)}]
    set k [expr {max(1, round($step / $resolution))}]
    if {![{*}$clean [expr {$lo + $n * $resolution}]]} {
        error "placement::least_gap: not clean at the largest gap $hi"
    }
    set good $n
    set bad -1
    for {set j [expr {$n - $k}]} {$j >= 0} {incr j -$k} {
        if {[{*}$clean [expr {$lo + $j * $resolution}]]} {
            set good $j
        } else {
            set bad $j
            break
        }
    }
    if {$bad < 0 && $good > 0} {
        if {[{*}$clean $lo]} {
            set good 0
        } else {
            set bad 0
        }
    }
    while {$bad >= 0 && $good - $bad > 1} {
        set mid [expr {($good + $bad) / 2}]
        if {[{*}$clean [expr {$lo + $mid * $resolution}]]} {
            set good $mid
        } else {
            set bad $mid
        }
    }
    return [format %.3f [expr {$lo + $good * $resolution}]]
}

# Least clean gap of several sides at once. The searches of all sides
# advance together, and each round's gaps go to batch, a command prefix
# called with a list of {side gap} that returns {ok clean} for each (ok 0
# with a message when the arrangement could not be judged). Returns a dict
# side -> {1 gap} or {0 message}.
proc placement::least_gaps {sides batch lo hi step resolution} {
    if {[llength [lsort -unique $sides]] != [llength $sides]} {
        error "placement::least_gaps: a side is named twice in '$sides'"
    }
    set waiting {}
    set outcome {}
    foreach side $sides {
        set search [namespace current]::search_$side
        catch {rename $search {}}
        set status [catch {
            coroutine $search [namespace current]::least_gap \
                [namespace current]::ask $lo $hi $step $resolution
        } reply]
        set waiting [answer $side $status $reply $waiting outcome]
    }
    while {[dict size $waiting]} {
        set requests {}
        dict for {side gap} $waiting {
            lappend requests [list $side $gap]
        }
        set answers [{*}$batch $requests]
        if {[llength $answers] != [llength $requests]} {
            error "placement::least_gaps: batch gave [llength $answers] answers for\
                   [llength $requests] gaps"
        }
        set waiting {}
        foreach request $requests given $answers {
            set side [lindex $request 0]
            set status [catch {[namespace current]::search_$side $given} reply]
            set waiting [answer $side $status $reply $waiting outcome]
        }
    }
    return $outcome
}

# A search that yields {ask gap} waits for that gap, one that returns has
# found its gap, and one that fails has its message kept.
proc placement::answer {side status reply waiting outcomeVar} {
    upvar 1 $outcomeVar outcome
    if {$status} {
        dict set outcome $side [list 0 $reply]
    } elseif {[llength $reply] == 2 && [lindex $reply 0] eq "ask"} {
        dict set waiting $side [lindex $reply 1]
    } else {
        dict set outcome $side [list 1 $reply]
    }
    return $waiting
}

# clean command of a search that runs in a coroutine of least_gaps
proc placement::ask {gap} {
    lassign [yield [list ask $gap]] ok clean
    if {!$ok} {
        error $clean
    }
    return $clean
}

# ------------------------------------------------------------------------------
# Side table
# ------------------------------------------------------------------------------

# gap of the arrangement that must fail, to the nanometre
proc placement::closer {gap} {
    variable closer_by
    if {![string is double -strict $gap] || $gap < 0} {
        error "placement: gap '$gap' is not a length of 0 or more"
    }
    return [format %.3f [expr {max(0.0, $gap - $closer_by)}]]
}

# Text of a cell's side table, as read_sides reads it. rows is a dict from
# side to {gap g expect words}. The sides are written in their fixed order.
proc placement::side_table {cell rows generator} {
    variable sides
    variable closer_by
    set text "# generated by $generator\n"
    append text "# [string repeat = 78]\n"
    append text "# $cell.place : least clean gap to kit standard cells, each side\n"
    append text "# [string repeat = 78]\n"
    append text [format "%-10s%-11s%s\n" "# side" "gap (um)" \
                     "what the arrangement $closer_by um closer reports"]
    foreach side $sides {
        if {![dict exists $rows $side]} {
            error "placement: no $side side for the table of $cell"
        }
        set gap    [dict get $rows $side gap]
        set expect [dict get $rows $side expect]
        if {![string is double -strict $gap] || $gap < 0} {
            error "placement: gap '$gap' of side $side is not a length of 0 or more"
        }
        if {![llength $expect]} {
            error "placement: side $side of $cell has nothing to report closer"
        }
        append text [format "%-10s%-11s%s\n" $side [format %.3f $gap] [join $expect]]
    }
    if {[dict size $rows] != [llength $sides]} {
        error "placement: the table of $cell has sides other than $sides"
    }
    return $text
}
