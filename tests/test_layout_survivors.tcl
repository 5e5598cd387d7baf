# ==============================================================================
# test_layout_survivors.tcl : planted layout faults against the layout check
# ==============================================================================

# Each case copies the sources that the build needs into a fresh folder,
# applies one fault patch, builds the layout there and runs the layout check
# on one cell. The case passes when the check fails with the given reason.

namespace eval survivors {
    variable root  $::root
    variable parts {Makefile cells lib signoff}
    variable base  [file join \
        [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        ltg_survivors.[pid].[clock clicks]]

    # patch, checked cell, reason the check must give
    variable cases {
        ring_p15_pad_short
            ltg_ring  {^phase: P15 carries [0-9.]+ um2 of met4,}
        ring_shield_strap_missing
            ltg_ring  {^strap: instance X4 of ltg_dcell_tile has VSS rail straps at local x none,}
        dcell_ring_strap_missing
            ltg_dcell {^strap: p\+ ring at .* from its nearest strap to VSS \(between the straps}
        ring_shield_via3_missing
            ltg_ring  {^strap: VSS met3 at \([0-9.]+,[0-9.]+\) over instance X4 of ltg_dcell_tile crosses a VSS met4 shield with no via3}
        tile_bar_gap
            ltg_ring  {^ring: NMOS device at \([0-9.]+,[0-9.]+\) not inside a closed p\+ ring tied to VSS$}
        ring_end_missing
            ltg_ring  {^ring: PMOS device at \([0-9.]+,[0-9.]+\) not inside a closed n\+ ring tied to VDDA$}
        ring_outline_low
            ltg_ring  {^outline: the nearest n-well or HVI is [0-9.]+ um from the bottom edge, a whole row or more beyond the [0-9.]+ um keep-out$}
    }
}

# Copy of the sources with the patch applied, in a folder of its own.
proc survivors::prepare {name} {
    variable root
    variable parts
    variable base
    set dir [file join $base $name]
    file delete -force $dir
    file mkdir [file join $dir tests]
    foreach part $parts {
        file copy [file join $root $part] [file join $dir $part]
    }
    file copy [file join $root tests faults] [file join $dir tests faults]
    set patch [file join $dir tests faults $name.patch]
    if {![file exists $patch]} {
        error "no fault patch $name.patch"
    }
    if {[catch {exec patch -p1 --batch --forward -d $dir -i $patch 2>@1} message]} {
        error "patch $name.patch does not apply: $message"
    }
    return $dir
}

# make layout in the copy; a failed build fails the case with its last lines
proc survivors::build {dir} {
    set log [file join $dir make.log]
    if {[catch {exec make -C $dir layout > $log 2>@1} message]} {
        set fd [open $log]
        set lines [split [string trimright [read $fd]] \n]
        close $fd
        error "make layout failed in $dir:\n[join [lrange $lines end-15 end] \n]"
    }
}

# Layout check of one cell in the copy: {verdict reasons}.
proc survivors::check {dir cell} {
    set status [catch {
        exec tclsh [file join $dir lib check_layout_run.tcl] \
            [file join $dir build mag $cell.mag] 2>@1
    } output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "layout check did not run: $output"
    }
    set verdict ""
    set reasons {}
    foreach line [split $output \n] {
        if {[regexp "^check-layout: $cell (pass|fail)\$" $line -> verdict]} {
            continue
        }
        if {[regexp "^$cell: (.*)\$" $line -> reason]} {
            lappend reasons $reason
        }
    }
    if {$verdict eq ""} {
        error "layout check printed no verdict for $cell:\n$output"
    }
    return [list $verdict $reasons]
}

proc survivors::run {name cell pattern} {
    set started [clock milliseconds]
    set dir [prepare $name]
    build $dir
    lassign [check $dir $cell] verdict reasons
    puts [format "survivors: %s took %.1f s" $name \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$verdict ne "fail"} {
        error "layout check of $cell passed with $name.patch applied (copy kept in $dir)"
    }
    foreach reason $reasons {
        if {[regexp -- $pattern $reason]} {
            file delete -force $dir
            return
        }
    }
    error "layout check of $cell failed without naming the fault ('$pattern');\
        it said: [join $reasons {; }] (copy kept in $dir)"
}

foreach {name cell pattern} $survivors::cases {
    testlib::test "survivors: $name caught by the layout check of $cell" \
        [list survivors::run $name $cell $pattern]
}

if {![llength [glob -nocomplain -directory $survivors::base *]]} {
    file delete -force $survivors::base
}
