# ==============================================================================
# result_magic.tcl : stands in for Magic, writes a stored result
# ==============================================================================
lassign $argv name script
set here [file dirname [file normalize [info script]]]
file copy -force [file join $here $name] [file join [file dirname $script] result.txt]
