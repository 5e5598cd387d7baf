# ==============================================================================
# leakage_table.tcl : off current of each drawn finger, both model sets
# ==============================================================================
#
#   tclsh hand/leakage_table.tcl [-out FILE] [-cells LIST]
#
# Writes hand/leakage_table.txt. Each finger size of the cells' schematics is
# simulated alone, gate on its source, drain at the full supply, in the
# combined continuous models and in the kit's original models, at each of
# the inventory's corners.

namespace eval leaktable {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # the inventory's points
    variable corners {sf ff fs}
    variable temp    125
    variable vdd     3.6

    variable sets {combined original}
}
source [file join $leaktable::root lib spice.tcl]
source [file join $leaktable::root lib fingers.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Cells with a schematic under cells/, sorted.
proc leaktable::cells {root} {
    set result {}
    foreach dir [lsort [glob -nocomplain -type d -directory [file join $root cells] *]] {
        set name [file tail $dir]
        if {[file exists [file join $dir $name.spice]]} {
            lappend result $name
        }
    }
    return $result
}

# Distinct {model w l} of the cells' flattened devices, sorted.
proc leaktable::sizes {root cells} {
    set result {}
    foreach cell $cells {
        set path [file join $root cells $cell $cell.spice]
        foreach device [fingers::schematic $path $cell $root] {
            set key [list [dict get $device model] \
                         [format %g [dict get $device w]] [format %g [dict get $device l]]]
            if {$key ni $result} {
                lappend result $key
            }
        }
    }
    return [lsort $result]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

proc leaktable::header {set process} {
    switch -- $set {
        combined {
            return [spice::header $process]
        }
        original {
            if {![info exists ::env(PDK_ROOT)]} {
                error "leaktable::header: PDK_ROOT is not set"
            }
            set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
            if {![file exists $lib]} {
                error "leaktable::header: no original model library $lib"
            }
            return ".lib $lib $process"
        }
    }
    error "leaktable::header: unknown model set '$set'"
}

# One deck for every size: an NMOS finger with gate, source and bulk at 0 V
# and its drain at vdd, a PMOS finger with gate, source and bulk at vdd and
# its drain at 0 V. The current of each supply is the finger's off current.
proc leaktable::deck {header sizes temp vdd} {
    set lines [list "* leakage table : off current of one finger" $header ".temp $temp" ""]
    set k 0
    foreach size $sizes {
        lassign $size model w l
        incr k
        if {[string match *nfet* $model]} {
            lappend lines "vs$k d$k 0 $vdd"
            lappend lines "X$k d$k 0 0 0 $model w=$w l=$l m=1"
        } elseif {[string match *pfet* $model]} {
            lappend lines "vs$k s$k 0 $vdd"
            lappend lines "X$k 0 s$k s$k s$k $model w=$w l=$l m=1"
        } else {
            error "leaktable::deck: '$model' is neither an nfet nor a pfet"
        }
    }
    lappend lines "" ".control" "  op"
    for {set i 1} {$i <= $k} {incr i} {
        lappend lines "  let i$i = abs(vs$i#branch)"
        lappend lines "  echo \"leak$i = \$&i$i\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Off current of each size in one model set at one corner, in A, in the
# order of sizes.
proc leaktable::measure {set process sizes dir} {
    variable temp
    variable vdd
    set log [spice::run [deck [header $set $process] $sizes $temp $vdd] $dir]
    set values [spice::values $log]
    set result {}
    for {set k 1} {$k <= [llength $sizes]} {incr k} {
        if {![dict exists $values leak$k]} {
            error "leaktable::measure: no leak$k in the $set run at $process ($dir)"
        }
        set value [dict get $values leak$k]
        if {![string is double -strict $value] || $value <= 0} {
            error "leaktable::measure: leak$k of the $set run at $process is '$value'"
        }
        lappend result $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# One point line for each corner, then a row for each size. The rows of a
# corner are {size currents}, currents in the order of sets.
proc leaktable::text {rows} {
    variable temp
    variable vdd
    variable sets
    set lines {}
    lappend lines "# generated by hand/leakage_table.tcl : off current of one finger, A"
    lappend lines [format "# %-30s %-6s %-6s %-12s %-12s" model w l {*}$sets]
    dict for {process corner} $rows {
        lappend lines [format "point %s %s %s" $process $temp $vdd]
        foreach {size currents} $corner {
            lassign $size model w l
            lappend lines [format "%-32s %-6s %-6s %-12.5g %-12.5g" $model $w $l {*}$currents]
        }
    }
    return [join $lines \n]\n
}

proc leaktable::main {argv} {
    variable root
    variable sets
    variable corners
    set out [file join $root hand leakage_table.txt]
    set cells [cells $root]
    foreach {key value} $argv {
        switch -- $key {
            -out   { set out $value }
            -cells { set cells $value }
            default { error "leakage_table: unknown option '$key'" }
        }
    }
    set sizes [sizes $root $cells]
    set work [file join $root build leakage_table]

    # one run a corner and model set
    set rows [dict create]
    foreach process $corners {
        set columns {}
        foreach set $sets {
            lappend columns [measure $set $process $sizes [file join $work $process $set]]
        }
        set corner {}
        for {set k 0} {$k < [llength $sizes]} {incr k} {
            lappend corner [lindex $sizes $k] [lmap column $columns {lindex $column $k}]
        }
        dict set rows $process $corner
    }

    set fd [open $out w]
    puts -nonewline $fd [text $rows]
    close $fd
    puts "leakage_table: [llength $sizes] sizes at [join $corners {, }] written to $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {leaktable::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
