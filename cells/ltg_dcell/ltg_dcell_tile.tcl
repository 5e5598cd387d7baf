# ==============================================================================
# ltg_dcell_tile.tcl : ltg_dcell drawn as a tile of a ring block
# ==============================================================================

set cell      ltg_dcell_tile
set form      tile
set generator cells/ltg_dcell/ltg_dcell_tile.tcl
source [file join [file dirname [file normalize [info script]]] ltg_dcell.tcl]
