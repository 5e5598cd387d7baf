#!/usr/bin/env tclsh
# ==============================================================================
# vdd_well_probe.tcl : drive of a VDD-supplied PMOS in a VDDA well
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spice.tcl]

# Drain current of a pfet_g5v0d10v5 (W/L 1/0.5) with its source at VDD,
# gate and drain at 0 V, and its well at VDD or at VDDA. Returns the two
# currents into the drain, in uA.
proc vdd_well_probe {corner temp vdd vdda dir} {
    set deck "* vdd well probe : PMOS drive against well bias
[spice::corner_header $corner]
.temp $temp
vs s 0 $vdd
vb b 0 $vdd
vd d 0 0
xm d 0 s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.control
op
let id_own = i(vd)
echo \"id_own_ua = \$&id_own\"
alter vb dc=$vdda
op
let id_vdda = i(vd)
echo \"id_vdda_ua = \$&id_vdda\"
.endc
.end"
    set values [spice::values [spice::run $deck $dir]]
    foreach name {id_own_ua id_vdda_ua} {
        if {![dict exists $values $name]} {
            error "vdd_well_probe: no $name in the log of $dir"
        }
    }
    return [list [expr {[dict get $values id_own_ua] * 1e6}] \
                 [expr {[dict get $values id_vdda_ua] * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach corner {tt ss} {
        lassign [vdd_well_probe $corner -40 1.62 3.6 \
                     [file join $root build probe vdd_well $corner]] own vdda
        puts [format "%-3s -40 C : well at VDD %6.2f uA, well at VDDA %6.2f uA" $corner $own $vdda]
    }
}
