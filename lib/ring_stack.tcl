# ==============================================================================
# ring_stack.tcl : two rings stacked mirrored about their VSS rail
# ==============================================================================

# Lengths are integer nanometres unless a name says otherwise. Only the
# procedures under "Inside Magic" need Magic.

source [file join [file dirname [file normalize [info script]]] check_layout.tcl]

namespace eval ringstack {
    variable rail    VSS
    variable orients {mirrored upright}
    variable fd      {}
}

# ------------------------------------------------------------------------------
# Stacking offset
# ------------------------------------------------------------------------------

# VSS rail's y extent
proc ringstack::rail_span {mag} {
    variable rail
    set found {}
    foreach label [dict get $mag labels] {
        lassign $label text layer rect port
        if {$text eq $rail && $port} {
            lappend found [list $layer $rect]
        }
    }
    if {[llength $found] != 1} {
        error "ringstack: the ring has [llength $found] $rail port labels, not one"
    }
    lassign [lindex $found 0] layer rect
    if {$layer ni $checklayout::met1_types} {
        error "ringstack: the $rail port label is on $layer, not on met1"
    }
    lassign $rect lx1 ly1 lx2 ly2
    set run [checklayout::rail_run $rect [checklayout::rects_of $mag $checklayout::met1_types]]
    if {[llength $run] && [lindex $run 0] <= $ly1 && $ly2 <= [lindex $run 1]} {
        return $run
    }
    error "ringstack: no met1 rail holds the $rail port label at\
        [checklayout::um $ly1] to [checklayout::um $ly2] um"
}

# The offset is twice the VSS rail's centre line, so that a copy flipped
# about that line maps y to offset - y. It is a whole number of nanometres
# even when the line lies on a half.
proc ringstack::offset {magpath lambda_nm} {
    if {![string is entier -strict $lambda_nm] || $lambda_nm <= 0} {
        error "ringstack: lambda '$lambda_nm' is not a whole number of nanometres"
    }
    set mag [checklayout::mag_nm [checklayout::read_mag $magpath] $lambda_nm]
    lassign [rail_span $mag] y1 y2
    set offset [expr {$y1 + $y2}]
    check_offset $offset 1
    return $offset
}

# positive, on the internal grid
proc ringstack::check_offset {offset unit_nm} {
    if {![string is entier -strict $offset] || $offset <= 0} {
        error "ringstack: offset '$offset' is not a positive number of nanometres"
    }
    if {$offset % $unit_nm != 0} {
        error "ringstack: offset $offset nm is not on the internal grid of $unit_nm nm"
    }
}

# FIXED_BBOX in nanometres
proc ringstack::outline {magpath lambda_nm} {
    set mag [checklayout::mag_nm [checklayout::read_mag $magpath] $lambda_nm]
    if {![dict exists $mag props FIXED_BBOX]} {
        error "ringstack: $magpath has no FIXED_BBOX"
    }
    set values [dict get $mag props FIXED_BBOX]
    if {[llength $values] != 4 || ![checklayout::ints $values]} {
        error "ringstack: $magpath has a garbled FIXED_BBOX"
    }
    return [lmap value $values {expr {$value * [dict get $mag unit_nm]}}]
}

# saved instance transforms in nanometres
proc ringstack::transforms {magpath lambda_nm} {
    set mag [checklayout::mag_nm [checklayout::read_mag $magpath] $lambda_nm]
    set unit [dict get $mag unit_nm]
    set result [dict create]
    foreach instance [dict get $mag instances] {
        lassign $instance master id path transform array
        if {[llength $transform] != 6} {
            error "ringstack: instance $id of $master in $magpath has no transform"
        }
        lassign $transform a b c d e f
        dict set result $id [list $a $b [expr {$c * $unit}] $d $e [expr {$f * $unit}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Inside Magic
# ------------------------------------------------------------------------------

# nanometres per internal unit
proc ringstack::internal_nm {} {
    set unit [expr {1000.0 * [cif scale out]}]
    if {abs($unit - round($unit)) > 1e-3} {
        error "ringstack: the internal unit is not a whole number of nanometres ($unit)"
    }
    return [expr {int(round($unit))}]
}

# nanometres per lambda
proc ringstack::lambda_nm {} {
    lassign [tech lambda] lnum lden
    set lambda [expr {[internal_nm] * $lden}]
    if {$lambda % $lnum != 0} {
        error "ringstack: lambda is not a whole number of nanometres"
    }
    return [expr {$lambda / $lnum}]
}

# nanometres as a Magic length
proc ringstack::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Places ring A at the origin and ring B in a new top cell. A mirrored B is
# flipped about a horizontal axis, which Magic writes as the transform
# 1 0 0 0 -1 offset, so that its y becomes offset - y. An upright B is only
# shifted down, the top of its FIXED_BBOX at offset, and overlaps A as much.
proc ringstack::place {top magpath offset {orient mirrored}} {
    variable orients
    if {$orient ni $orients} {
        error "ringstack: orientation '$orient' is not one of $orients"
    }
    check_offset $offset [internal_nm]
    if {![file exists $magpath]} {
        error "ringstack: layout file missing: $magpath"
    }
    if {$top in [cellname list allcells]} {
        error "ringstack: cell $top exists already"
    }
    set ring [file rootname [file normalize $magpath]]
    set height [lindex [outline $magpath [lambda_nm]] 3]

    # ring A, then ring B
    load $top -silent
    box values 0 0 0 0
    set placed {}
    lappend placed [getcell $ring child 0um 0um parent 0um 0um]
    identify A
    if {$orient eq "mirrored"} {
        lappend placed [getcell $ring v child 0um 0um parent 0um [um $offset]]
    } else {
        lappend placed [getcell $ring child 0um [um $height] parent 0um [um $offset]]
    }
    identify B

    # getcell reports a file that it cannot read but raises no error, so the
    # instances are counted.
    select top cell
    set children [lsort [instance list children]]
    if {"" in $placed || $children ne {A B}} {
        error "ringstack: cell $top holds instances '$children', not A and B of $ring"
    }
}

# full DRC boxes in nanometres
proc ringstack::drc_errors {} {
    set unit [internal_nm]
    set units [units]
    units internal
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set why [drc listall why]
    drc off
    units {*}$units
    set result {}
    foreach {text boxes} $why {
        foreach box $boxes {
            lappend result [list $text {*}[lmap value $box {expr {round($value * $unit)}}]]
        }
    }
    return $result
}

# one result line
proc ringstack::say {line} {
    variable fd
    puts $fd "ringstack: $line"
    flush $fd
}

# one checked arrangement into out
proc ringstack::check_run {magpath top orient shift out} {
    variable fd
    set fd [open [file join $out result.txt] w]
    set status [catch {
        say "cell [file rootname [file tail $magpath]] top $top orient $orient"

        # Runs side by side read the same ring files, and Magic opens a file
        # that another run holds locked read-only. These runs never write
        # the ring, so locking is off.
        locking disable
        set lambda [lambda_nm]
        say "lambda $lambda"
        set offset [expr {[offset $magpath $lambda] + $shift}]
        say "offset $offset"
        place $top $magpath $offset $orient

        # full DRC, whole top cell
        set errors [drc_errors]
        foreach error $errors {
            lassign $error text x1 y1 x2 y2
            say "drc $x1 $y1 $x2 $y2 $text"
        }
        say "drc_total [llength $errors]"

        # Only connectivity is read back, so capacitance is not extracted.
        extract path $out
        extract no capacitance
        extract no coupling
        extract all
        if {![file exists [file join $out $top.ext]]} {
            error "extraction wrote no $top.ext"
        }
        say "ext $top.ext"
        # GDS first, since save renames the cell to its path, and the GDS
        # takes the cell's name
        gds write [file join $out $top.gds]
        if {![file exists [file join $out $top.gds]]} {
            error "Magic wrote no $top.gds"
        }
        say "gds $top.gds"
        save [file join $out $top]
        say "mag $top.mag"
        say done
    } message]
    if {$status} {
        say "error [regsub -all {\s+} $message " "]"
    }
    close $fd
    set fd {}
    return -code $status $message
}

# ------------------------------------------------------------------------------
# Result of a Magic run
# ------------------------------------------------------------------------------

# result lines of check_run
proc ringstack::read_result {text} {
    set result [dict create drc {}]
    set done 0
    set number {(-?[0-9]+)}
    foreach line [split [string trimright $text \n] \n] {
        if {$done} {
            error "ringstack: line after done: '$line'"
        }
        if {[regexp {^ringstack: cell (\S+) top (\S+) orient (\S+)$} $line -> cell top orient]} {
            dict set result cell $cell
            dict set result top $top
            dict set result orient $orient
        } elseif {[regexp "^ringstack: (lambda|offset|drc_total) $number\$" $line -> key value]} {
            dict set result $key $value
        } elseif {[regexp "^ringstack: drc $number $number $number $number (\\S.*)\$" \
                $line -> x1 y1 x2 y2 text]} {
            dict lappend result drc [list $text $x1 $y1 $x2 $y2]
        } elseif {[regexp {^ringstack: (ext|mag|gds) (\S+)$} $line -> key value]} {
            dict set result $key $value
        } elseif {[regexp {^ringstack: error (.*)$} $line -> message]} {
            error "ringstack: Magic reported: $message"
        } elseif {$line eq "ringstack: done"} {
            set done 1
        } else {
            error "ringstack: unparsed result line '$line'"
        }
    }
    if {!$done} {
        error "ringstack: the result ends before done"
    }
    foreach key {cell lambda offset drc_total ext mag gds} {
        if {![dict exists $result $key]} {
            error "ringstack: the result has no $key line"
        }
    }
    set listed [llength [dict get $result drc]]
    if {$listed != [dict get $result drc_total]} {
        error "ringstack: the result lists $listed DRC errors,\
            its total says [dict get $result drc_total]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# KLayout DRC of the written GDS
# ------------------------------------------------------------------------------

# the kit's KLayout DRC deck
proc ringstack::klayout_deck {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
}

# KLayout arguments for one GDS: batch mode, one thread, the front-end,
# back-end and off-grid rules
proc ringstack::klayout_args {gds report top} {
    return [list -b -r [klayout_deck] -rd input=$gds -rd report=$report \
        -rd top_cell=$top -rd topcell=$top -rd thr=1 -rd threads=1 \
        -rd feol=1 -rd beol=1 -rd offgrid=1]
}

# Items of a KLayout report database as a dict of category -> count, sorted
# by category. The report must be whole and name top as its top cell.
proc ringstack::read_lyrdb {text top} {
    set text [string trim $text]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>(.*)</report-database>$} $text -> body]} {
        error "ringstack: the DRC report is not a whole report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> found]} {
        error "ringstack: the DRC report names no top cell"
    }
    if {$found ne $top} {
        error "ringstack: the DRC report is for top cell '$found', not '$top'"
    }
    set lists [regexp -all -inline {<items>.*?</items>|<items/>} $body]
    if {[llength $lists] != 1} {
        error "ringstack: the DRC report has [llength $lists] item lists, not one"
    }
    set items [lindex $lists 0]
    set opened [regexp -all {<item>} $items]
    set closed 0
    set counts [dict create]
    foreach {whole inner} [regexp -all -inline {<item>(.*?)</item>} $items] {
        set names [regexp -all -inline {<category>'?([^<']+)'?</category>} $inner]
        if {[llength $names] != 2} {
            error "ringstack: a DRC report item has [expr {[llength $names] / 2}]\
                categories, not one"
        }
        dict incr counts [lindex $names 1]
        incr closed
    }
    if {$closed != $opened} {
        error "ringstack: the DRC report opens $opened items and closes $closed"
    }
    set result [dict create]
    foreach name [lsort [dict keys $counts]] {
        dict set result $name [dict get $counts $name]
    }
    return $result
}

# item counts of the report that a KLayout run left at path
proc ringstack::read_report {path top} {
    if {![file exists $path]} {
        error "ringstack: KLayout wrote no report $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [read_lyrdb $text $top]
}

# ------------------------------------------------------------------------------
# Joined nets from the extraction
# ------------------------------------------------------------------------------

# one .ext file's nodes
proc ringstack::read_ext {path} {
    if {![file exists $path]} {
        error "ringstack: extraction file missing: $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set uses {}
    set names {}
    set ports {}
    set pairs {}
    set tech 0
    set skipped {timestamp version style scale resistclasses parameters device
                 attr cap killnode subcap distance}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set bad "ringstack: $path line $number: unparsed '$line'"
        regexp {^(\S+)} $line -> key
        switch -- $key {
            tech {
                set tech 1
            }
            use {
                if {![regexp {^use (\S+) ([^\s\[\]]+)( -?[0-9]+){6}$} $line -> master id]} {
                    error $bad
                }
                lappend uses [list $id $master]
            }
            merge - equiv {
                if {![regexp {^\S+ "([^"]+)" "([^"]+)"} $line -> a b]} {
                    error $bad
                }
                lappend pairs [list $a $b]
            }
            node - port - substrate {
                if {![regexp {^\S+ "([^"]+)"} $line -> name]} {
                    error $bad
                }
                lappend names $name
                if {$key eq "port"} {
                    lappend ports $name
                }
            }
            default {
                if {$key ni $skipped} {
                    error $bad
                }
            }
        }
    }
    if {!$tech} {
        error "ringstack: $path has no tech line"
    }
    return [dict create uses $uses names $names ports $ports pairs $pairs]
}

# every .ext under cell
proc ringstack::read_tree {dir cell {exts {}} {chain {}}} {
    if {$cell in $chain} {
        error "ringstack: cell $cell uses itself through [join $chain { and }]"
    }
    if {[dict exists $exts $cell]} {
        return $exts
    }
    set ext [read_ext [file join $dir $cell.ext]]
    dict set exts $cell $ext
    foreach use [dict get $ext uses] {
        set exts [read_tree $dir [lindex $use 1] $exts [concat $chain [list $cell]]]
    }
    return $exts
}

# nodes under prefix into parentVar
proc ringstack::add_nodes {exts cell prefix parentVar} {
    upvar 1 $parentVar parent
    set ext [dict get $exts $cell]
    foreach use [dict get $ext uses] {
        lassign $use id master
        add_nodes $exts $master $prefix$id/ parent
    }
    foreach name [dict get $ext names] {
        if {![dict exists $parent $prefix$name]} {
            dict set parent $prefix$name $prefix$name
        }
    }
    foreach pair [dict get $ext pairs] {
        lassign $pair a b
        foreach name [list $prefix$a $prefix$b] {
            if {![dict exists $parent $name]} {
                dict set parent $name $name
            }
        }
        checklayout::union parent $prefix$a $prefix$b
    }
}

# Nets of the extracted top cell in dir that hold more than one net of the
# rings A and B, each as {a_nets b_nets}. A net of a ring is named by its
# ports joined with a comma, or else by one of its nodes. ports is the list
# that each ring's extraction must hold exactly. Two rings that share only
# their VSS give {{VSS VSS}}.
proc ringstack::joins {dir top ports} {
    set exts [read_tree $dir $top]
    set uses [dict get $exts $top uses]
    set ids [lsort [lmap use $uses {lindex $use 0}]]
    if {$ids ne {A B}} {
        error "ringstack: $top.ext holds instances '$ids', not A and B"
    }

    # each ring's own nets
    set expected [lsort $ports]
    foreach use $uses {
        lassign $use id master
        set found [lsort [dict get $exts $master ports]]
        if {$found ne $expected} {
            set missing {}
            foreach port $expected {
                if {$port ni $found} {
                    lappend missing $port
                }
            }
            set extra {}
            foreach port $found {
                if {$port ni $expected} {
                    lappend extra $port
                }
            }
            error "ringstack: ring $id ($master) extracts ports that differ from\
                the list: missing '$missing', extra '$extra'"
        }
        set own {}
        add_nodes $exts $master $id/ own
        set named {}
        foreach name [lsort [dict keys $own]] {
            set root [checklayout::find own $name]
            set local [string range $name [string length $id/] end]
            if {$local in $ports} {
                dict lappend named $root $local
            }
        }
        set ring($id) $own
        set label($id) $named
    }

    # nets of the stack
    set stack {}
    add_nodes $exts $top "" stack
    set groups [dict create]
    foreach name [dict keys $stack] {
        dict lappend groups [checklayout::find stack $name] $name
    }
    set result {}
    dict for {root names} $groups {
        set nets [dict create A {} B {}]
        foreach name $names {
            set id [lindex [split $name /] 0]
            if {$id ni {A B}} {
                continue
            }
            set own $ring($id)
            set net [checklayout::find own $name]
            if {[dict exists $label($id) $net]} {
                set net [join [lsort [dict get $label($id) $net]] ,]
            } else {
                set net [string range $net [string length $id/] end]
            }
            if {$net ni [dict get $nets $id]} {
                dict lappend nets $id $net
            }
        }
        set count [expr {[llength [dict get $nets A]] + [llength [dict get $nets B]]}]
        if {$count > 1} {
            lappend result [list [lsort [dict get $nets A]] [lsort [dict get $nets B]]]
        }
    }
    return [lsort $result]
}

# ports of an n-stage ring
proc ringstack::ring_ports {stages} {
    if {![string is entier -strict $stages] || $stages < 1} {
        error "ringstack: '$stages' is not a number of stages"
    }
    set ports {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend ports P$k N$k
    }
    return [concat $ports {VBN VBP EN ENB VDDA VSS}]
}
