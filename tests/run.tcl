#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl : runs the project's own tests
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here testlib.tcl]

# test files
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        lappend files [file join $here $name]
    }
}
if {![llength $files]} {
    puts stderr "run.tcl: no test files found"
    exit 1
}
foreach file $files {
    if {[catch {source $file} message]} {
        testlib::record "load [file tail $file]" 0 $message
    }
}

exit [testlib::finish [file join $here misses.txt]]
