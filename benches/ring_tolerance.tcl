# ==============================================================================
# ring_tolerance.tcl : ring bench figures against the integration tolerance
# ==============================================================================
#
#   tclsh benches/ring_tolerance.tcl [-corner sf] [-temp 125] [-reltols LIST]
#                                    [-netlist FILE] [-jobs N]
#
# Runs the ring bench on the extracted ltg_ring at one corner and temperature
# once for each reltol, one worker a tolerance, and prints each figure of the
# bench's own rows with its change against the tightest tolerance, and the
# least margin of any row figure to its limit, wavefront counts left out.

namespace eval ringtol {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # figures of the ring rows, with the limit each row holds them to
    variable rows {
        f_1ua_mhz       {min 0.5}
        f_2ua_mhz       {min 1.0}
        f_4ua_mhz       {min 2.0}
        modes_1ua       {min 1 max 1}
        modes_2ua       {min 1 max 1}
        modes_4ua       {min 1 max 1}
        phase_1ua       {max 0.25}
        phase_2ua       {max 0.25}
        phase_4ua       {max 0.25}
        release_ratio   {min 0.5 max 1.5}
        modes_release   {min 1 max 1}
        release_state_v {max 0.1}
        ipd_na          {max 200}
        ipd_high_na     {max 200}
    }
}
source [file join $ringtol::root lib spice.tcl]

# Reads "name = value" lines of one bench run; every row figure and bench_s
# must be there.
proc ringtol::figures {text} {
    variable rows
    set values [spice::values $text]
    foreach name [concat [dict keys $rows] bench_s] {
        if {![dict exists $values $name]} {
            error "ringtol: no $name in the bench output"
        }
    }
    return $values
}

# Largest change of each row figure against the reference, relative for the
# frequencies and currents and absolute for the others, and the least
# margin to its limit, as a fraction of the limit. Returns a dict name ->
# {value change margin}.
proc ringtol::compare {values reference} {
    variable rows
    set result {}
    dict for {name limit} $rows {
        set value [dict get $values $name]
        set ref [dict get $reference $name]
        if {[string match f_* $name] || [string match ipd* $name]} {
            set change [expr {$ref == 0 ? Inf : ($value - $ref) / $ref}]
        } else {
            set change [expr {$value - $ref}]
        }
        set margin Inf
        if {[dict exists $limit min]} {
            set low [dict get $limit min]
            set margin [expr {min($margin, ($value - $low) / max(abs($low), 1e-12))}]
        }
        if {[dict exists $limit max]} {
            set high [dict get $limit max]
            set margin [expr {min($margin, ($high - $value) / max(abs($high), 1e-12))}]
        }
        dict set result $name [list $value $change $margin]
    }
    return $result
}

# One bench run with the given .option line, in its own folder.
proc ringtol::run_one {header netlist temp vdd options dir} {
    variable root
    file mkdir $dir
    set script [file join $dir run.tcl]
    set fd [open $script w]
    puts $fd [list source [file join $root benches ring.tcl]]
    puts $fd [list set ringbench::options $options]
    puts $fd {if {[catch {ringbench::main} message]} { puts stderr $message; exit 1 }}
    close $fd
    return [list env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir \
                SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd tclsh $script]
}

proc ringtol::main {argv} {
    variable root
    set corner  sf
    set temp    125
    set reltols {1e-3 3e-4 1e-4 1e-5}
    set netlist [file join $root build signoff lovtherm netlists ltg_ring.spice]
    set jobs    4
    foreach {key value} $argv {
        switch -- $key {
            -corner  { set corner $value }
            -temp    { set temp $value }
            -reltols { set reltols $value }
            -netlist { set netlist $value }
            -jobs    { set jobs $value }
            default  { error "ringtol: unknown option '$key'" }
        }
    }
    if {![file exists $netlist]} {
        error "ringtol: no extracted netlist $netlist; run signoff first"
    }
    set work [file normalize [file join $root build ring_tolerance $corner\_$temp]]
    file mkdir $work
    set header [file join $work header.spice]
    set fd [open $header w]
    puts $fd [spice::corner_header $corner]
    close $fd

    # one worker a tolerance, at most jobs at a time; a worker is done when
    # its status file exists
    set pending $reltols
    set running {}
    set logs {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs} {
            set pending [lassign $pending reltol]
            set dir [file join $work reltol_$reltol]
            file delete -force $dir
            set command [run_one $header [file normalize $netlist] $temp 3.3 \
                             ".option reltol=$reltol klu" $dir]
            set log [file join $dir bench.log]
            set status [file join $dir status]
            exec sh -c "[join $command] > '$log' 2>&1; echo \$? > '$status'" &
            lappend running [list $reltol $status]
            dict set logs $reltol $log
        }
        after 500
        set still {}
        foreach job $running {
            if {![file exists [lindex $job 1]]} {
                lappend still $job
            }
        }
        set running $still
    }

    set results {}
    foreach reltol $reltols {
        set fd [open [dict get $logs $reltol]]
        set text [read $fd]
        close $fd
        set fd [open [file join [file dirname [dict get $logs $reltol]] status]]
        set status [string trim [read $fd]]
        close $fd
        if {$status ne "0" || [catch {figures $text} values]} {
            if {$status ne "0"} {
                set values "the bench exited with '$status'"
            }
            error "ringtol: reltol $reltol: $values\n[string range $text end-600 end]"
        }
        dict set results $reltol $values
    }
    set tightest [lindex [lsort -real $reltols] 0]
    puts "ring bench at $corner, $temp C, against reltol $tightest"
    puts [format "  %-16s %s" figure [join [lmap r $reltols {format %-24s "reltol $r"}] ""]]
    set compared {}
    foreach reltol $reltols {
        dict set compared $reltol [compare [dict get $results $reltol] [dict get $results $tightest]]
    }
    foreach name [dict keys $ringtol::rows] {
        set cells {}
        foreach reltol $reltols {
            lassign [dict get $compared $reltol $name] value change margin
            lappend cells [format "%-10.5g %+-12.3g " $value $change]
        }
        puts [format "  %-16s %s" $name [join $cells ""]]
    }
    set margins {}
    foreach reltol $reltols {
        set least Inf
        dict for {name cell} [dict get $compared $reltol] {
            set limit [dict get $ringtol::rows $name]
            if {[dict exists $limit min] && [dict exists $limit max] &&
                [dict get $limit min] == [dict get $limit max]} {
                continue
            }
            set least [expr {min($least, [lindex $cell 2])}]
        }
        lappend margins [format "%-24s" [format "%.3f of its limit" $least]]
    }
    puts [format "  %-16s %s" least_margin [join $margins ""]]
    set times {}
    foreach reltol $reltols {
        lappend times [format "%-24s" "[dict get $results $reltol bench_s] s"]
    }
    puts [format "  %-16s %s" bench_s [join $times ""]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringtol::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
