# ==============================================================================
# check_layout_run.tcl : runs the layout, finger and pin checks per cell
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] fingers.tcl]
source [file join [file dirname [file normalize [info script]]] pins.tcl]

namespace eval checkrun {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable timeout 600

    # Magic lines that are normal in a check run although they match the
    # error patterns below. "select save" always stamps the saved selection.
    variable benign {
        {^Magic error: writing out-of-date timestamp for __SELECT__\.$}
    }
    variable alarms {
        {(?i)error}
        {(?i)couldn't}
        {(?i)could not}
        {(?i)cannot}
        {(?i)can't}
        {(?i)creating new cell}
        {(?i)not found}
        {(?i)unrecognized}
        {(?i)invalid}
        {(?i)unknown}
        {(?i)failed}
        {(?i)segmentation}
        {(?i)no paint}
    }
}

proc checkrun::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc checkrun::tlef {} {
    return [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd techlef \
        sky130_fd_sc_hd__nom.tlef]
}

proc checkrun::magicrc {} {
    return [file join [pdk_root] sky130A libs.tech magic sky130A.magicrc]
}

# Lines of the Magic log that point at an error.
proc checkrun::log_alarms {text} {
    variable benign
    variable alarms
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        set quiet 0
        foreach pattern $benign {
            if {[regexp -- $pattern $line]} {
                set quiet 1
            }
        }
        if {$quiet} {
            continue
        }
        foreach pattern $alarms {
            if {[regexp -- $pattern $line]} {
                lappend result $line
                break
            }
        }
    }
    return $result
}

# Reads verdict.txt. Returns {verdict reasons}; anything unexpected fails.
proc checkrun::read_verdict {path cell} {
    if {![file readable $path]} {
        return [list fail [list "run: no verdict written"]]
    }
    set fd [open $path]
    set lines [split [string trimright [read $fd] \n] \n]
    close $fd
    set reasons {}
    set verdict ""
    set named ""
    foreach line $lines {
        if {$verdict ne ""} {
            return [list fail [list "run: text after the verdict line"]]
        }
        if {[regexp {^cell (\S+)$} $line -> named]} {
            continue
        }
        if {[regexp {^fail (.+)$} $line -> reason]} {
            lappend reasons $reason
            continue
        }
        if {[regexp {^verdict (pass|fail)$} $line -> verdict]} {
            continue
        }
        return [list fail [list "run: unparsed verdict line '$line'"]]
    }
    if {$named ne $cell} {
        lappend reasons "run: verdict names cell '$named', want '$cell'"
    }
    if {$verdict eq ""} {
        lappend reasons "run: verdict line missing"
    } elseif {$verdict eq "pass" && [llength $reasons]} {
        lappend reasons "run: verdict pass with failure lines"
    } elseif {$verdict eq "fail" && ![llength $reasons]} {
        lappend reasons "run: verdict fail without a reason"
    }
    return [list [expr {[llength $reasons] ? "fail" : "pass"}] $reasons]
}

# Checks one .mag in its own run folder. Returns {verdict reasons}.
proc checkrun::check {magpath {base ""}} {
    variable here
    variable root
    variable timeout
    set magpath [file normalize $magpath]
    set cell [file rootname [file tail $magpath]]
    if {$base eq ""} {
        set base [file join $root build check]
    }
    set rundir [file normalize [file join $base $cell]]
    file delete -force $rundir
    file mkdir $rundir

    set script [file join $rundir run.tcl]
    set fd [open $script w]
    puts $fd [list source [file join $here check_layout.tcl]]
    puts $fd [list checklayout::main $magpath $rundir [tlef]]
    puts $fd "quit -noprompt"
    close $fd

    set log [file join $rundir magic.log]
    set old [pwd]
    cd $rundir
    set status [catch {
        exec timeout $timeout magic -dnull -noconsole -rcfile [magicrc] \
            $script < /dev/null > $log 2>@1
    } message]
    cd $old

    set reasons {}
    if {$status} {
        lappend reasons "run: magic ended with an error ([lindex [split $message \n] 0])"
    }
    set text ""
    if {[file readable $log]} {
        set fd [open $log]
        set text [read $fd]
        close $fd
    } else {
        lappend reasons "run: no Magic log"
    }
    foreach line [log_alarms $text] {
        lappend reasons "run: Magic reported '$line'"
    }
    lassign [read_verdict [file join $rundir verdict.txt] $cell] verdict found
    set reasons [concat $found $reasons]
    return [list [expr {[llength $reasons] ? "fail" : "pass"}] $reasons]
}

# Magic check, then finger and pin checks of one cell. finger_step and
# pin_step are command prefixes that take the cell name and return problem
# lines; by default the extracted netlist and the built LEF against the
# schematic. Returns {verdict reasons}.
proc checkrun::check_all {magpath {finger_step ""} {base ""} {pin_step ""}} {
    variable root
    if {$finger_step eq ""} {
        set finger_step [list fingers::check $root]
    }
    if {$pin_step eq ""} {
        set pin_step [list pins::check $root]
    }
    set cell [file rootname [file tail $magpath]]
    lassign [check $magpath $base] verdict reasons
    if {[catch {{*}$finger_step $cell} problems]} {
        set problems [list "finger: [lindex [split $problems \n] 0]"]
    }
    lappend reasons {*}$problems

    # pin directions of the built LEF
    if {[catch {{*}$pin_step $cell} problems]} {
        set problems [list [lindex [split $problems \n] 0]]
    }
    foreach problem $problems {
        lappend reasons "pin: $problem"
    }
    set failed [expr {$verdict ne "pass" || [llength $reasons]}]
    return [list [expr {$failed ? "fail" : "pass"}] $reasons]
}

proc checkrun::main {argv} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh lib/check_layout_run.tcl CELL.mag ..."
        return 2
    }
    set failed 0
    foreach magpath $argv {
        set cell [file rootname [file tail $magpath]]
        lassign [check_all $magpath] verdict reasons
        foreach reason $reasons {
            puts "$cell: $reason"
        }
        puts "check-layout: $cell $verdict"
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    return [expr {$failed ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [checkrun::main $::argv]
}
