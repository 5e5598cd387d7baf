# ==============================================================================
# overlap_magic.tcl : stands in for Magic, counts runs beside it
# ==============================================================================

# The batch folder's shared/ holds one marker for each live run. The marker
# is made before the others are counted and removed before the exit, so the
# count never exceeds the runs that are really alive.
set run    [file dirname [lindex $argv 0]]
set shared [file join [file dirname $run] shared]
set marker [file join $shared running.[pid]]
close [open $marker w]
set others [expr {[llength [glob -nocomplain -directory $shared running.*]] - 1}]

# some work, so that a second run can start meanwhile
for {set i 0} {$i < 300000} {incr i} {}

set fd [open [file join $shared met.txt] a]
puts $fd $others
close $fd
file delete $marker
exit 1
