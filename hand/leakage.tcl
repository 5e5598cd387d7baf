# ==============================================================================
# leakage.tcl : power-down and starved-node leakage inventory
# ==============================================================================
#
#   tclsh hand/leakage.tcl [-pending FILE] [-table FILE] [-cells LIST]

namespace eval leakage {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $leakage::root hand leakage_table.tcl]
source [file join $leakage::root lib fingers.tcl]

namespace eval leakage {
    # the table's points and model sets
    variable corners $leaktable::corners
    variable temp    $leaktable::temp
    variable vdd     $leaktable::vdd
    variable sets    $leaktable::sets

    # shortest device that may hold VDDA off or leak into a starved node
    variable long_um 0.8

    # power-down ceiling of one ring at every corner and set, A
    variable ceiling_cell ltg_ring
    variable ceiling      25e-9

    variable rails {VDDA H VSS L}

    # Port levels of each cell in power-down (pd) and while running (run):
    # H and L are the rails, B a bias line that holds its starving devices
    # on, as the ring bench holds it, and S a signal that toggles. A stage's
    # inputs in power-down are the held outputs of the stage before it.
    variable states {
        ltg_dcell {
            pd  {EN L ENB H VBN B VBP B INP H INN L}
            run {EN H ENB L VBN B VBP B INP S INN S}
        }
        ltg_ring {
            pd  {EN L ENB H VBN B VBP B}
            run {EN H ENB L VBN B VBP B}
        }
        ltg_ring7 {
            pd  {EN L ENB H VBN B VBP B}
            run {EN H ENB L VBN B VBP B}
        }
    }
}

# ------------------------------------------------------------------------------
# Table of off currents
# ------------------------------------------------------------------------------

proc leakage::read_text {path what} {
    if {![file exists $path]} {
        error "leakage: no $what $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Reads the table that hand/leakage_table.tcl writes. Returns a dict with
# one entry for each corner, which holds point {process temp vdd} and, for
# each "model w l", a dict set -> A. Every corner of the inventory must be
# there at its temperature and supply, and every corner must list the same
# sizes.
proc leakage::read_table {path} {
    variable sets
    variable corners
    variable temp
    variable vdd
    set text [read_text $path table]
    set result [dict create]
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]

        # point line
        if {[lindex $words 0] eq "point"} {
            lassign $words -> corner point_temp point_vdd
            if {[llength $words] != 4 || ![string is double -strict $point_temp] ||
                ![string is double -strict $point_vdd]} {
                error "leakage: $path:$number: garbled point line '$line'"
            }
            if {$corner ni $corners} {
                error "leakage: $path:$number: corner '$corner' is not one of the inventory's ([join $corners {, }])"
            }
            if {[dict exists $result $corner]} {
                error "leakage: $path:$number: corner $corner listed twice"
            }
            if {$point_temp != $temp || $point_vdd != $vdd} {
                error "leakage: $path:$number: corner $corner is at $point_temp C and $point_vdd V, not $temp C and $vdd V"
            }
            dict set result $corner point [lrange $words 1 end]
            continue
        }

        # size row
        if {$corner eq ""} {
            error "leakage: $path:$number: row before any point line '$line'"
        }
        if {[llength $words] != 3 + [llength $sets]} {
            error "leakage: $path:$number: unparsed line '$line'"
        }
        lassign $words model w l
        foreach value [lrange $words 3 end] {
            if {![string is double -strict $value] || $value <= 0} {
                error "leakage: $path:$number: current '$value' is not a positive number"
            }
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "leakage: $path:$number: size '$w $l' is not a number"
        }
        set key [list $model [format %g $w] [format %g $l]]
        if {[dict exists $result $corner $key]} {
            error "leakage: $path:$number: size '$key' listed twice at $corner"
        }
        set row [dict create]
        foreach set $sets value [lrange $words 3 end] {
            dict set row $set $value
        }
        dict set result $corner $key $row
    }

    # every corner, with the same sizes
    if {![dict size $result]} {
        error "leakage: $path has no point line"
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            error "leakage: $path has no point line for corner $corner"
        }
    }
    set first [lindex $corners 0]
    set sizes [lsort [lsearch -all -inline -not -exact [dict keys [dict get $result $first]] point]]
    if {![llength $sizes]} {
        error "leakage: $path lists no size at $first"
    }
    foreach corner [lrange $corners 1 end] {
        set other [lsearch -all -inline -not -exact [dict keys [dict get $result $corner]] point]
        foreach size $sizes {
            if {$size ni $other} {
                error "leakage: $path has no row for '$size' at $corner"
            }
        }
        foreach size $other {
            if {$size ni $sizes} {
                error "leakage: $path has no row for '$size' at $first"
            }
        }
    }
    return $result
}

# Off current of one device (all its fingers) in one model set, in A.
proc leakage::off_current {table device set} {
    set key [list [dict get $device model] [format %g [dict get $device w]] \
                 [format %g [dict get $device l]]]
    if {![dict exists $table $key]} {
        error "leakage: no off current for '$key' in the table; run hand/leakage_table.tcl"
    }
    return [expr {[dict get $table $key $set] * [dict get $device m]}]
}

# ------------------------------------------------------------------------------
# Device states
# ------------------------------------------------------------------------------

proc leakage::kind {device} {
    set model [dict get $device model]
    if {[string match *nfet* $model]} {
        return n
    }
    if {[string match *pfet* $model]} {
        return p
    }
    error "leakage: device [dict get $device name] of model '$model' is neither an nfet nor a pfet"
}

# on, off or unknown, from the level of the gate's net
proc leakage::state {kind level} {
    switch -- $level {
        B { return on }
        H { return [expr {$kind eq "n" ? "on" : "off"}] }
        L { return [expr {$kind eq "n" ? "off" : "on"}] }
    }
    return unknown
}

# ------------------------------------------------------------------------------
# Union of nets joined by on devices
# ------------------------------------------------------------------------------

proc leakage::find {parentVar net} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $net] && [dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

# Groups of nets joined through the given devices' channels. Returns a dict
# net -> group name (the group's least net name).
proc leakage::groups {nets devices} {
    set parent [dict create]
    foreach net $nets {
        dict set parent $net $net
    }
    foreach device $devices {
        set a [find parent [dict get $device d]]
        set b [find parent [dict get $device s]]
        if {$a ne $b} {
            if {[string compare $a $b] < 0} {
                dict set parent $b $a
            } else {
                dict set parent $a $b
            }
        }
    }
    set result [dict create]
    foreach net $nets {
        dict set result $net [find parent $net]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Power-down state
# ------------------------------------------------------------------------------

# Levels of every net in power-down, found by turning on the devices whose
# gates are known and joining their channels until nothing changes. A group
# that joins VDDA and VSS, a bias line on a channel, or a gate left unknown
# is an error. Returns {levels group_of on off}: levels maps each group to
# H, L or F (floating), on and off are the device lists.
proc leakage::pd_state {devices ports} {
    variable rails
    set known [dict merge $ports $rails]
    set nets {}
    foreach device $devices {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {[dict exists $known $net] && [dict get $known $net] in {B S}} {
                error "leakage: [dict get $device name] has the bias or signal line $net on its channel"
            }
        }
    }
    set on {}
    while 1 {
        set group [groups $nets $on]
        set levels [dict create]
        foreach net $nets {
            set g [dict get $group $net]
            if {![dict exists $levels $g]} {
                dict set levels $g F
            }
            if {[dict exists $known $net] && [dict get $known $net] in {H L}} {
                set level [dict get $known $net]
                set held [dict get $levels $g]
                if {$held ne "F" && $held ne $level} {
                    error "leakage: power-down joins VDDA and VSS through on devices at net $net"
                }
                dict set levels $g $level
            }
        }
        set next {}
        set off {}
        set unknown {}
        foreach device $devices {
            set gate [dict get $device g]
            if {[dict exists $known $gate] && [dict get $known $gate] eq "B"} {
                set level B
            } else {
                set level [dict get $levels [dict get $group $gate]]
            }
            switch -- [state [kind $device] $level] {
                on      { lappend next $device }
                off     { lappend off $device }
                unknown { lappend unknown $device }
            }
        }
        if {[llength $next] == [llength $on]} {
            break
        }
        set on $next
    }
    if {[llength $unknown]} {
        set names {}
        foreach device $unknown {
            lappend names [dict get $device name]
        }
        error "leakage: gates left unknown in power-down: [join $names {, }]"
    }
    return [list $levels $group $on $off]
}

# ------------------------------------------------------------------------------
# Largest leakage flow
# ------------------------------------------------------------------------------

# Largest current from the H groups to the L groups through the off
# devices, each able to carry at most its off current at the full supply.
# A stack through a floating node thus counts once, at its weaker device.
# Returns the current in A.
proc leakage::max_flow {edges} {
    set cap [dict create]
    set nodes {SOURCE SINK}
    foreach edge $edges {
        lassign $edge a b value
        foreach node [list $a $b] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
        foreach {x y} [list $a $b $b $a] {
            set old [expr {[dict exists $cap $x,$y] ? [dict get $cap $x,$y] : 0.0}]
            dict set cap $x,$y [expr {$old + $value}]
        }
    }
    set flow 0.0
    while 1 {
        # breadth-first search for a path with room left
        set from [dict create SOURCE ""]
        set queue {SOURCE}
        while {[llength $queue] && ![dict exists $from SINK]} {
            set queue [lassign $queue x]
            foreach y $nodes {
                if {![dict exists $from $y] && [dict exists $cap $x,$y] &&
                    [dict get $cap $x,$y] > 1e-24} {
                    dict set from $y $x
                    lappend queue $y
                }
            }
        }
        if {![dict exists $from SINK]} {
            break
        }
        set room Inf
        set y SINK
        while {$y ne "SOURCE"} {
            set x [dict get $from $y]
            set room [expr {min($room, [dict get $cap $x,$y])}]
            set y $x
        }
        set y SINK
        while {$y ne "SOURCE"} {
            set x [dict get $from $y]
            dict set cap $x,$y [expr {[dict get $cap $x,$y] - $room}]
            set back [expr {[dict exists $cap $y,$x] ? [dict get $cap $y,$x] : 0.0}]
            dict set cap $y,$x [expr {$back + $room}]
            set y $x
        }
        set flow [expr {$flow + $room}]
    }
    return $flow
}

# Node of a group in the flow graph: the H groups are one source, the L
# groups one sink.
proc leakage::flow_node {levels group} {
    switch -- [dict get $levels $group] {
        H { return SOURCE }
        L { return SINK }
    }
    return $group
}

# ------------------------------------------------------------------------------
# Guards
# ------------------------------------------------------------------------------

# Devices of edges {a b device} that lie on a path from start to goal in
# the graph of those edges: each edge whose one end is reached from start
# and whose other end reaches goal without it.
proc leakage::on_path {edges start goal} {
    set result {}
    foreach edge $edges {
        lassign $edge a b device
        set rest [lsearch -all -inline -not -exact $edges $edge]
        foreach {x y} [list $a $b $b $a] {
            if {[reaches $rest $start $x] && [reaches $rest $y $goal]} {
                lappend result $device
                break
            }
        }
    }
    return $result
}

# Whether goal is reached from any node of starts through edges {a b ...}.
proc leakage::reaches {edges starts goal} {
    set seen $starts
    set queue $starts
    while {[llength $queue]} {
        set queue [lassign $queue x]
        if {$x in $goal} {
            return 1
        }
        foreach edge $edges {
            lassign $edge a b
            foreach {p q} [list $a $b $b $a] {
                if {$p eq $x && $q ni $seen} {
                    lappend seen $q
                    lappend queue $q
                }
            }
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Inventory of one cell
# ------------------------------------------------------------------------------

# Power-down edges {a b device}: every off device between two groups at
# different levels, H groups named SOURCE and L groups SINK.
proc leakage::pd_edges {devices ports} {
    lassign [pd_state $devices $ports] levels group on off
    set edges {}
    foreach device $off {
        set a [flow_node $levels [dict get $group [dict get $device d]]]
        set b [flow_node $levels [dict get $group [dict get $device s]]]
        if {$a ne $b} {
            lappend edges [list $a $b $device]
        }
    }
    return $edges
}

# Running edges {a b device}: the devices held off by a static gate (an
# enable, a rail), with the rails named RAIL, and the live nets, those that
# a device not held off touches or a port that carries a signal. Returns
# {edges live}.
proc leakage::run_edges {devices ports} {
    variable rails
    set known [dict merge $ports $rails]
    set held {}
    set live {}
    foreach device $devices {
        set gate [dict get $device g]
        set level [expr {[dict exists $known $gate] ? [dict get $known $gate] : "S"}]
        if {$level in {H L} && [state [kind $device] $level] eq "off"} {
            lappend held $device
            continue
        }
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {![dict exists $rails $net] && $net ni $live} {
                lappend live $net
            }
        }
    }
    dict for {port level} $ports {
        if {$level eq "S" && $port ni $live} {
            lappend live $port
        }
    }
    set edges {}
    foreach device $held {
        set ends {}
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            lappend ends [expr {[dict exists $rails $net] ? "RAIL" : $net}]
        }
        lappend edges [list {*}$ends $device]
    }
    return [list $edges $live]
}

# Edges of devices shorter than long_um.
proc leakage::short_edges {edges} {
    variable long_um
    set result {}
    foreach edge $edges {
        if {[dict get [lindex $edge 2] l] < $long_um - 1e-9} {
            lappend result $edge
        }
    }
    return $result
}

# Findings of one cell, which need no currents: holding, the devices that
# hold VDDA off in power-down; pd_short, those shorter than long_um on a
# path of short devices from VDDA to VSS; held, the devices held off while
# running; run_short, those shorter than long_um on a path of short held-off
# devices from a rail to a live net.
proc leakage::findings {devices states} {
    set pd [pd_edges $devices [dict get $states pd]]
    lassign [run_edges $devices [dict get $states run]] run live
    set held {}
    foreach edge $run {
        lappend held [lindex $edge 2]
    }
    return [dict create \
                holding   [on_path $pd SOURCE SINK] \
                pd_short  [on_path [short_edges $pd] SOURCE SINK] \
                held      $held \
                run_short [on_path [short_edges $run] RAIL $live] \
                pd_edges  $pd \
                run_edges $run \
                live      $live]
}

# Currents of one cell in each model set, in A: pd, the largest flow from
# VDDA to VSS through the off devices of power-down; run, the off current
# of every held-off device between a rail and a live net, at the full
# supply.
proc leakage::currents {found table} {
    variable sets
    set pd [dict create]
    set run [dict create]
    foreach set $sets {
        set weighted {}
        foreach edge [dict get $found pd_edges] {
            lassign $edge a b device
            lappend weighted [list $a $b [off_current $table $device $set]]
        }
        dict set pd $set [max_flow $weighted]
        set sum 0.0
        foreach edge [dict get $found run_edges] {
            lassign $edge a b device
            if {"RAIL" in [list $a $b] && ($a in [dict get $found live] || $b in [dict get $found live])} {
                set sum [expr {$sum + [off_current $table $device $set]}]
            }
        }
        dict set run $set $sum
    }
    return [dict create pd $pd run $run]
}

# Currents of one cell at every corner: a dict corner -> {pd run}, each a
# dict set -> A.
proc leakage::corner_currents {found table} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "leakage: no corner $corner in the table"
        }
        dict set result $corner [currents $found [dict get $table $corner]]
    }
    return $result
}

# Corner of the largest value in a dict corner -> A, and the value. Of two
# equal values the first corner is kept.
proc leakage::worst {values} {
    set worst ""
    set largest -Inf
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "leakage: current '$value' at $corner is not a number"
        }
        if {$value > $largest} {
            set worst $corner
            set largest $value
        }
    }
    if {$worst eq ""} {
        error "leakage: no corner to pick the worst of"
    }
    return [list $worst $largest]
}

# Values of one figure (pd or run) in one set at every corner of a cell's
# currents, as a dict corner -> A.
proc leakage::figure {cell_currents figure set} {
    set result [dict create]
    dict for {corner current} $cell_currents {
        dict set result $corner [dict get $current $figure $set]
    }
    return $result
}

# Problems of the ceiling: the power-down current of ceiling_cell over the
# ceiling at any corner in either set, or not given at one of them.
proc leakage::gate {currents} {
    variable ceiling_cell
    variable ceiling
    variable corners
    variable sets
    if {![dict exists $currents $ceiling_cell]} {
        return [list "$ceiling_cell is not in the inventory, so its power-down ceiling can't be judged"]
    }
    set problems {}
    foreach corner $corners {
        foreach set $sets {
            if {![dict exists $currents $ceiling_cell $corner pd $set]} {
                lappend problems "$ceiling_cell has no power-down current at $corner in the $set models"
                continue
            }
            set value [dict get $currents $ceiling_cell $corner pd $set]
            if {![string is double -strict $value]} {
                lappend problems "$ceiling_cell power-down current '$value' at $corner in the $set models is not a number"
            } elseif {$value > $ceiling} {
                lappend problems [format "%s power-down current %.2f nA at %s in the %s models is over the %.0f nA ceiling" \
                                      $ceiling_cell [expr {$value * 1e9}] $corner $set [expr {$ceiling * 1e9}]]
            }
        }
    }
    return $problems
}

# Flattened devices of one cell and their findings.
proc leakage::inventory {root cell} {
    variable states
    if {![dict exists $states $cell]} {
        error "leakage: no power-down state for cell $cell"
    }
    set path [file join $root cells $cell $cell.spice]
    set devices [fingers::schematic $path $cell $root]
    set found [findings $devices [dict get $states $cell]]
    dict set found devices [llength $devices]
    return $found
}

# ------------------------------------------------------------------------------
# Findings against the pending list
# ------------------------------------------------------------------------------

# Keys plan:leakage:CELL:DEVICE of short devices, by the cell that holds
# them and their name there, sorted and once each.
proc leakage::keys {devices} {
    return [lmap name [names $devices] {string cat plan:leakage: $name}]
}

# Rows plan:leakage:* of a pending file.
proc leakage::pending_rows {path} {
    set text [read_text $path "pending list"]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(plan:leakage:\S+)} $line -> key]} {
            lappend result $key
        }
    }
    return $result
}

# Problems: a finding with no pending row fails, and so does a row under
# which nothing is found.
proc leakage::judge {found pending} {
    set problems {}
    foreach key $found {
        if {$key ni $pending} {
            lappend problems "$key: short device with no long device in series, and no pending row"
        }
    }
    foreach key $pending {
        if {$key ni $found} {
            lappend problems "$key: pending row, but the inventory finds nothing under it: remove the row"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc leakage::names {devices} {
    set result {}
    foreach device $devices {
        lappend result "[dict get $device cell]:[dict get $device local]"
    }
    return [lsort -unique $result]
}

# Each cell's currents at every corner and its worst corner of each figure,
# then the devices of its findings.
proc leakage::report {results currents} {
    variable corners
    variable temp
    variable vdd
    set lines {}
    lappend lines "leakage inventory at $temp C, VDDA $vdd V, bias lines held on, corners [join $corners {, }]"
    lappend lines [format "  %-10s %8s %-6s %12s %12s %14s %14s" cell devices corner \
                       pd_comb_nA pd_orig_nA run_comb_nA run_orig_nA]
    dict for {cell current} $currents {
        set devices [dict get $results $cell devices]
        foreach corner $corners {
            set pd  [dict get $current $corner pd]
            set run [dict get $current $corner run]
            lappend lines [format "  %-10s %8d %-6s %12.2f %12.2f %14.3f %14.3f" $cell $devices $corner \
                               [expr {[dict get $pd combined] * 1e9}] [expr {[dict get $pd original] * 1e9}] \
                               [expr {[dict get $run combined] * 1e9}] [expr {[dict get $run original] * 1e9}]]
        }
        set worst {}
        foreach {figure set digits} {pd combined 2 pd original 2 run combined 3 run original 3} {
            lassign [worst [figure $current $figure $set]] corner value
            lappend worst [format "%.${digits}f %s" [expr {$value * 1e9}] $corner]
        }
        lappend lines [format "  %-10s %8d %-6s %12s %12s %14s %14s" $cell $devices worst {*}$worst]
    }
    dict for {cell found} $results {
        lappend lines "  $cell holds VDDA off in power-down with: [join [names [dict get $found holding]] {, }]"
        lappend lines "  $cell held off while running: [join [names [dict get $found held]] {, }]"
        set short [names [dict get $found pd_short]]
        if {[llength $short]} {
            lappend lines "  $cell short, unguarded in power-down: [join $short {, }]"
        }
        set short [names [dict get $found run_short]]
        if {[llength $short]} {
            lappend lines "  $cell short, leaking into a starved net while running: [join $short {, }]"
        }
    }
    return [join $lines \n]
}

# Prints the findings, the currents and the ceiling; returns 1 when a
# finding has no pending row, a pending row has no finding, or the ring is
# over its ceiling. A table or a current that can't be read is an error.
proc leakage::main {argv} {
    variable root
    variable ceiling_cell
    variable ceiling
    set pending [file join $root signoff pending]
    set table_path [file join $root hand leakage_table.txt]
    set cells [dict keys $leakage::states]
    foreach {key value} $argv {
        switch -- $key {
            -pending { set pending $value }
            -table   { set table_path $value }
            -cells   { set cells $value }
            -root    { set root $value }
            default  { error "leakage: unknown option '$key'" }
        }
    }

    # findings
    set results [dict create]
    set found {}
    foreach cell $cells {
        set result [inventory $root $cell]
        dict set results $cell $result
        lappend found {*}[keys [concat [dict get $result pd_short] [dict get $result run_short]]]
    }
    set problems [judge [lsort -unique $found] [pending_rows $pending]]
    foreach problem $problems {
        puts "leakage: $problem"
    }

    # currents and the ceiling
    set table [read_table $table_path]
    set currents [dict create]
    dict for {cell result} $results {
        dict set currents $cell [corner_currents $result $table]
    }
    puts [report $results $currents]
    set over [gate $currents]
    foreach problem $over {
        puts "leakage: $problem"
    }
    if {![llength $over]} {
        puts [format "leakage: %s power-down current at most %.0f nA at every corner in both sets" \
                  $ceiling_cell [expr {$ceiling * 1e9}]]
    }
    lappend problems {*}$over
    puts "leakage: [expr {[llength $problems] ? "fail" : "pass"}]"
    return [expr {[llength $problems] ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {leakage::main $::argv} status]} {
        puts stderr $status
        puts "leakage: fail"
        exit 1
    }
    exit $status
}
