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
    if {![string is double -strict $value] || $value <= 0 || $value == Inf} {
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

package provide lovtherm::hand_ring 1.0
