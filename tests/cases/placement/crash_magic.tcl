# ==============================================================================
# crash_magic.tcl : stands in for Magic, dies after a partial result
# ==============================================================================
set out [file dirname [lindex $argv 0]]
set fd [open [file join $out result.txt] w]
puts $fd "placement: cell ltg_dcell side top gap 1.150"
puts $fd "placement: bbox 0 0 25.76 8.16"
close $fd
exit 139
