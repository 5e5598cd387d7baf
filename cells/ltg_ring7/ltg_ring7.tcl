# ==============================================================================
# ltg_ring7.tcl : 7-stage ltg_ring, the loop's second size
# ==============================================================================

set cell      ltg_ring7
set stages    7
set generator cells/ltg_ring7/ltg_ring7.tcl
source [file join [file dirname [file normalize [info script]]] .. ltg_ring ltg_ring.tcl]
