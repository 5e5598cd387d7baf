# ==============================================================================
# ring.tcl : hand equations of the starved differential ring
# ==============================================================================

namespace eval hand {
    # thick-oxide constants (sky130 g5v0d10v5 models)
    variable eps_ox    [expr {3.9 * 8.854e-12}]
    variable tox       11.6e-9
    variable cov_n     0.275e-15
    variable cov_p     0.194e-15
    variable cj_side   0.0
    variable v_switch  0.75
}

# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

proc hand::positive {what value} {
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
        error "hand: $what '$value' must be a positive finite number"
    }
    return $value
}

proc hand::stages {value} {
    if {![string is integer -strict $value] || $value < 3} {
        error "hand: stage count '$value' must be an integer of at least 3"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Delay and frequency
# ------------------------------------------------------------------------------

# t_d = C V / I, in s
proc hand::stage_delay {current cap volts} {
    positive current $current
    positive capacitance $cap
    positive swing $volts
    return [expr {$cap * $volts / $current}]
}

# f = 1 / (2 N t_d), in Hz
proc hand::ring_freq {stages current cap volts} {
    stages $stages
    return [expr {1.0 / (2.0 * $stages * [stage_delay $current $cap $volts])}]
}

# Every node is charged once a period through the full supply, so the mean
# supply current is 2 N C VDDA f.
proc hand::ring_current {stages freq cap vdda} {
    stages $stages
    positive frequency $freq
    positive capacitance $cap
    positive supply $vdda
    return [expr {2.0 * $stages * $cap * $vdda * $freq}]
}

# ------------------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------------------

# gate oxide capacitance per area, F/m2
proc hand::cox {} {
    variable eps_ox
    variable tox
    return [expr {$eps_ox / $tox}]
}

# Gate of one device: W L Cox plus both overlaps. W and L in um, result in F.
proc hand::gate_cap {type w l} {
    variable cov_n
    variable cov_p
    positive width $w
    positive length $l
    set cov [dict get [list n $cov_n p $cov_p] $type]
    return [expr {[cox] * $w * $l * 1e-12 + 2.0 * $cov * $w}]
}

# Drain of one device: the gate-drain overlap counts twice because gate and
# drain swing in opposite directions. The junction term is zero at schematic
# level, where the models get ad = as = 0.
proc hand::drain_cap {type w} {
    variable cov_n
    variable cov_p
    variable cj_side
    positive width $w
    set cov [dict get [list n $cov_n p $cov_p] $type]
    return [expr {(2.0 * $cov + $cj_side) * $w}]
}

# Load on OUTP, found from the cell's connections: the gates that OUTP
# drives (the next stage's devices gated by INP, and this stage's latch
# devices gated by OUTP) and the drains on OUTP (main inverter, latch,
# power-down device and its matching off load). devices is the cell's
# device dict NAME -> {d g s b model w l m} (schematic::devices), each
# device m fingers of w by l; the type comes from the model name.
proc hand::node_cap {devices} {
    set cap 0.0
    set gates 0
    set drains 0
    dict for {name dev} $devices {
        foreach key {d g s model w l m} {
            if {![dict exists $dev $key]} {
                error "hand::node_cap: device $name has no $key"
            }
        }
        foreach key {w l} {
            positive "$name $key" [dict get $dev $key]
        }
        set m [dict get $dev m]
        if {![string is integer -strict $m] || $m < 1} {
            error "hand::node_cap: device $name finger count '$m' is not a whole number of at least 1"
        }
        set w [expr {$m * [dict get $dev w]}]
        set model [dict get $dev model]
        if {[string match *nfet* $model]} {
            set type n
        } elseif {[string match *pfet* $model]} {
            set type p
        } else {
            error "hand::node_cap: device $name model '$model' is neither nfet nor pfet"
        }
        if {[dict get $dev g] in {INP OUTP}} {
            set cap [expr {$cap + [gate_cap $type $w [dict get $dev l]]}]
            incr gates
        }
        if {"OUTP" in [list [dict get $dev d] [dict get $dev s]]} {
            set cap [expr {$cap + [drain_cap $type $w]}]
            incr drains
        }
    }
    if {!$gates || !$drains} {
        error "hand::node_cap: no gate driven by OUTP or no drain on OUTP"
    }
    return $cap
}

# Predicted frequency of an N-stage ring of the cell, in Hz. The node moves
# by about one threshold from its virtual rail before the next stage takes
# the starving current, so the swing is the thick-oxide threshold. wire is
# the wiring capacitance of one output node, 0 for the schematic.
proc hand::cell_freq {stages current devices {wire 0}} {
    variable v_switch
    if {![string is double -strict $wire] || $wire < 0 || $wire == Inf} {
        error "hand: wiring capacitance '$wire' must be a finite number of at least 0"
    }
    return [ring_freq $stages $current [expr {[node_cap $devices] + $wire}] $v_switch]
}

# Wiring capacitance of one output node of a laid-out ring, in F: the
# extracted wiring that touches the ring's 2N output nodes (fF, each
# capacitor counted at each output terminal) shared among them. The inner
# nodes' and the buses' wiring is left out, as it does not load an output.
proc hand::wire_per_node {stages wiring_ff} {
    stages $stages
    positive "wiring capacitance" $wiring_ff
    return [expr {$wiring_ff * 1e-15 / (2.0 * $stages)}]
}

# ------------------------------------------------------------------------------
# Starving and reference current for a target frequency
# ------------------------------------------------------------------------------

# Starving current at which the ring runs at target, from bench points
# {current frequency} given in rising current. Between the two points that
# bracket the target, f goes as I^n with n from that pair; outside them the
# two nearest points are extended. Returns a dict: current, exponent, and
# extrapolated (1 outside the points, else 0).
proc hand::starving_current {points target} {
    positive "target frequency" $target
    if {[llength $points] < 2} {
        error "hand::starving_current: [llength $points] bench points, at least 2 needed"
    }
    set last {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "hand::starving_current: point '$point' is not {current frequency}"
        }
        lassign $point current freq
        positive "bench current" $current
        positive "bench frequency" $freq
        if {$last ne ""} {
            lassign $last previous_current previous_freq
            if {$current <= $previous_current} {
                error "hand::starving_current: current $current after $previous_current does not increase"
            }
            if {$freq <= $previous_freq} {
                error "hand::starving_current: frequency $freq at $current after $previous_freq\
                    at $previous_current does not rise with current"
            }
        }
        set last $point
    }

    # bracketing pair, or the nearest two
    set count [llength $points]
    set k 0
    while {$k < $count - 2 && $target > [lindex $points $k+1 1]} {
        incr k
    }
    lassign [lindex $points $k] i1 f1
    lassign [lindex $points $k+1] i2 f2
    set outside [expr {$target < [lindex $points 0 1] || $target > [lindex $points end 1]}]

    set exponent [expr {log($f2 / $f1) / log($i2 / $i1)}]
    set current [expr {$i1 * pow($target / $f1, 1.0 / $exponent)}]
    return [dict create current $current exponent $exponent extrapolated $outside]
}

# Reference current at 27 C that gives the starving current at temp (C),
# for a current I_ref(T) = I_ref(27) (1 + tilt (T - 27)) scaled by the
# resistor's current factor at the corner (nominal over corner sheet
# resistance).
proc hand::reference_current {starving temp factor tilt} {
    positive "starving current" $starving
    positive "resistor current factor" $factor
    if {![string is double -strict $temp] || $temp != $temp || $temp < -273.15 || $temp == Inf} {
        error "hand::reference_current: temperature '$temp' is not a temperature in C"
    }
    if {![string is double -strict $tilt] || $tilt != $tilt || abs($tilt) == Inf} {
        error "hand::reference_current: tilt '$tilt' must be a finite number per kelvin"
    }
    set scale [expr {1.0 + $tilt * ($temp - 27.0)}]
    if {$scale <= 0} {
        error "hand::reference_current: tilt $tilt leaves no current at $temp C"
    }
    return [expr {$starving / ($factor * $scale)}]
}

# ------------------------------------------------------------------------------
# Sheet resistance of a poly resistor in the kit's parameter files
# ------------------------------------------------------------------------------

# Sheet resistance (ohm/sq) of a resistor device in one of the kit's
# parameters_res_*.spice files, from its line
#   .param sw_DEVICE_rs = {NOMINAL+corner_factor*STEP} + ...
# with corner_factor = 1, as the model headers set it. The Monte Carlo term
# is left out, since the headers turn it off.
proc hand::sheet_resistance {path {device sky130_fd_pr__res_xhigh_po}} {
    if {![file readable $path]} {
        error "hand::sheet_resistance: cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set name "sw_${device}_rs"
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(.*)\$" $line -> expression]} {
            continue
        }
        set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" \
                  $expression -> nominal step]} {
            error "hand::sheet_resistance: garbled value of $name in $path: '$expression'"
        }
        lappend found [expr {$nominal + $step}]
    }
    if {[llength $found] != 1} {
        error "hand::sheet_resistance: [llength $found] values of $name in $path"
    }
    return [positive "sheet resistance of $device" [lindex $found 0]]
}

# Current factor of a resistor-set current at a resistor corner (nom, low
# or high): nominal over corner sheet resistance, from the kit's
# combined/continuous parameter files under dir.
proc hand::resistor_factor {dir corner {device sky130_fd_pr__res_xhigh_po}} {
    if {$corner ni {nom low high}} {
        error "hand::resistor_factor: resistor corner '$corner' is not nom, low or high"
    }
    set nominal [sheet_resistance [file join $dir parameters_res_nom.spice] $device]
    set value [sheet_resistance [file join $dir parameters_res_$corner.spice] $device]
    return [expr {$nominal / $value}]
}

package provide lovtherm::hand_ring 1.0
