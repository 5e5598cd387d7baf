# ==============================================================================
# spice.tcl : model headers and batch ngspice runs
# ==============================================================================

namespace eval spice {
    variable processes {tt ss ff sf fs}
}

# ------------------------------------------------------------------------------
# Model header from the kit's combined/continuous files
# ------------------------------------------------------------------------------

# Same include set that signoff writes into its own header, so that a run here
# and a sign-off run see the same models. Loading these takes about 0.5 s,
# against about 10 s for a .lib section of the combined library.
proc spice::header {process {res nom} {cap nom} {mismatch 0}} {
    variable processes
    if {$process ni $processes} {
        error "spice::header: unknown process '$process'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice::header: PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set continuous [file join $combined continuous]
    if {![file isdirectory $continuous]} {
        error "spice::header: no combined/continuous models under $combined"
    }
    set rescap [dict get {nom typical low low high high} $res]
    set capname [dict get {nom typical low low high high} $cap]
    set lines {}
    lappend lines ".param MC_MM_SWITCH=$mismatch"
    lappend lines ".param MC_PR_SWITCH=0"
    lappend lines ".param corner_factor=1"
    lappend lines ".param process_mc_factor=1"
    lappend lines ".param mismatch_factor=1"
    lappend lines ".include $continuous/parameters_fet_$process.spice"
    lappend lines ".include $continuous/parameters_res_$res.spice"
    lappend lines ".include $continuous/parameters_cap_$cap.spice"
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $continuous/models_$part.spice"
    }
    lappend lines ".include $combined/corners/$process.spice"
    lappend lines ".include $combined/corners/$process/specialized_cells.spice"
    lappend lines ".include $combined/rescap/res_${rescap}__cap_${capname}.spice"
    lappend lines ".include $combined/rescap/res_${rescap}__cap_${capname}__lin.spice"
    return [join $lines \n]
}

# Header of one specification corner, with the res and cap that the locked
# limits give it (ss high, ff low, the others nominal)
proc spice::corner_header {corner {mismatch 0}} {
    set rescap {tt {nom nom} ss {high high} ff {low low} sf {nom nom} fs {nom nom}}
    if {![dict exists $rescap $corner]} {
        error "spice::corner_header: unknown corner '$corner'"
    }
    lassign [dict get $rescap $corner] res cap
    return [spice::header $corner $res $cap $mismatch]
}

# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------

# Runs one deck in its own folder with one thread and returns the log text.
# A failed start or a missing log is an error, never an empty result.
proc spice::run {deck dir} {
    file mkdir $dir
    set init [file join $dir .spiceinit]
    set fd [open $init w]
    puts $fd "set num_threads=1"
    puts $fd "set ng_nomodcheck"
    puts $fd "set ngbehavior=hsa"
    close $fd
    set path [file join $dir run.sp]
    set fd [open $path w]
    puts $fd $deck
    close $fd
    set log [file join $dir run.log]
    set status [catch {
        exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"
    } message]
    if {![file exists $log]} {
        error "spice::run: ngspice left no log in $dir ($message)"
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {$status} {
        error "spice::run: ngspice failed in $dir: [string range $text end-800 end]"
    }
    return $text
}

# Reads "name = value" lines printed by echo or meas; returns a dict.
proc spice::values {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

package provide lovtherm::spice 1.0
