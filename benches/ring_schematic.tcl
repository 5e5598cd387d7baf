# ==============================================================================
# ring_schematic.tcl : schematic ring at the ring bench's points
# ==============================================================================
#
#   tclsh benches/ring_schematic.tcl [CORNER]
#
# The 15-stage ring of the ltg_dcell schematic, with no wiring, at the ring
# bench's currents and temperatures, for comparison with the extracted ring.
# Each point starts from the stages' power-down state (ring::deck), which
# leaves one wavefront at the crossed wrap-around on release, so the
# balanced schematic needs no kick.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spice.tcl]
source [file join $here ring_deck.tcl]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set points {}
foreach temp {-40 27 125} {
    foreach ua {1 2 4} {
        lappend points [list $temp [expr {$ua * 1e-6}]]
    }
}
set deck [ring::deck -stages 15 -header [spice::corner_header $corner] -points $points \
              -options ".option reltol=1e-4 klu" -fguess 1.5e12]
set log [spice::run $deck [file join $root build ring_schematic $corner]]
puts [format "%-6s %6s %8s %10s %10s" corner temp ua f_mhz iring_ua]
foreach point [ring::points $log [llength $points]] {
    lassign $point temp current f iring
    puts [format "%-6s %6s %8.1f %10.4f %10.3f" $corner $temp [expr {$current * 1e6}] $f $iring]
}
