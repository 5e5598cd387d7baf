# ==============================================================================
# ltg_dcell.tcl : differential current-starved delay cell
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib layout.tcl]

# The standalone cell keeps its keep-out and closed rings on every side. The
# tile, drawn by cells/ltg_dcell/ltg_dcell_tile.tcl from the same schematic,
# is the stage of a ring block: its n-well and ring bars reach both sides,
# its VSS rail lies on the p+ bar so that two blocks can be stacked mirrored
# about that bar, and all four buses run under the VDDA rail.
if {![info exists form]}      { set form cell }
if {![info exists cell]}      { set cell ltg_dcell }
if {![info exists generator]} { set generator cells/ltg_dcell/ltg_dcell.tcl }
if {$form ni {cell tile}} {
    error "ltg_dcell: form '$form' is neither cell nor tile"
}
set stage     ltg_dcell
set started   [::tcl::clock::milliseconds]

# ------------------------------------------------------------------------------
# Devices from the schematic
# ------------------------------------------------------------------------------

set schematic [schematic::devices [file join $here $stage.spice] $stage]

set wmax 1.0
set models {
    n sky130_fd_pr__nfet_g5v0d10v5
    p sky130_fd_pr__pfet_g5v0d10v5
}

# one row's device list in placement order, each finger as the schematic
# states it
proc row_devices {schematic kind names wmax} {
    set result {}
    foreach name $names {
        if {![dict exists $schematic $name]} {
            error "ltg_dcell: device $name is missing from the schematic"
        }
        set dev [dict get $schematic $name]
        if {[dict get $dev model] ne [dict get $::models $kind]} {
            error "ltg_dcell: $name is [dict get $dev model], not [dict get $::models $kind]"
        }
        set nf [dict get $dev m]
        set fw [dict get $dev w]
        if {$fw < 0.42 || $fw > $wmax} {
            error "ltg_dcell: $name finger width $fw is outside 0.42 to $wmax um"
        }
        if {abs($fw * 200 - round($fw * 200)) > 1e-6} {
            error "ltg_dcell: $name finger width $fw is off the 5 nm grid"
        }
        lappend result [dict create name $name d [dict get $dev d] g [dict get $dev g] \
                            s [dict get $dev s] w $fw l [dict get $dev l] nf $nf]
    }
    return $result
}

# matched group: one dummy of the same finger at each end
proc group_devices {schematic kind name rail wmax} {
    set dev [lindex [row_devices $schematic $kind [list $name] $wmax] 0]
    set dummy [dict create d $rail g $rail s $rail w [dict get $dev w] \
                   l [dict get $dev l] nf 1]
    return [list [dict merge $dummy {name DL}] $dev [dict merge $dummy {name DR}]]
}

# The power-down device, the latch pair and the matching off load share one
# diffusion, rail - OUTN - latch source - OUTP - rail in the NMOS row and
# rail - OUTP - latch source - OUTN - rail in the PMOS row, so that OUTP and
# OUTN each get one inner contact of the same size in each row.
set rows {
    n {rail VSS  group XMNS main {XMNE XMN1 XMN2 XMNC XMN3 XMN4 XMND}
       lanes {nbot 1 vbot 2} near VBN far EN  name starve_n}
    p {rail VDDA group XMPS main {XMPE XMP1 XMP2 XMPC XMP4 XMP3 XMPD}
       lanes {ptop 1 vtop 2} near VBP far ENB name starve_p}
}
set channel {INP INN OUTP OUTN}

# The tile has no bus below the NMOS row, so VBN is a far bus there too.
if {$form eq "tile"} {
    dict set rows n near ""
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

set tech [layout::init $cell]
set m1pitch [dict get $tech layers met1 pitch]
set m1off   [dict get $tech layers met1 offset]
proc r {name} { return [layout::r $name] }

set c       [r cont]
set ring    [r ring_width]
set lanew   [r via1]
set lanegap [r m1_space]
set vhalf   [expr {[r via1] / 2.0}]
set m1half  [expr {[r m1_width] / 2.0}]
set li_over [expr {[r li_cont] - [r diff_cont_dir]}]

# half lengths of met1 landings, long enough for the met1 minimum area
set sd_half   0.165
set gate_half 0.185

# islands of each row
foreach kind {n p} {
    set spec [dict get $rows $kind]
    set devices [concat \
        [group_devices $schematic $kind [dict get $spec group] [dict get $spec rail] $wmax] \
        [row_devices $schematic $kind [dict get $spec main] $wmax]]
    set islands($kind) [layout::chains $devices]
    set width($kind) [expr {-[r diff_space]}]
    set wtop($kind) 0.0
    foreach island $islands($kind) {
        set width($kind) [expr {$width($kind) + [r diff_space] + [layout::island_width $island]}]
        set wtop($kind) [expr {max($wtop($kind), [lindex $island 0])}]
    }
}

# bottom: VSS rail, far and near bus tracks, p+ ring, NMOS gate contacts
set ring_n_y1 [expr {[r keepout] + [r hvi_grow]}]
set inner     [expr {$ring_n_y1 + $ring}]
if {$form eq "cell"} {
    set rail_top [expr {2 * $m1off}]
    set k [tech::track_above $tech met1 [expr {$rail_top + [r m1_space] + $vhalf}]]
    set bus(EN)  [tech::track $tech met1 $k]
    set bus(VBN) [tech::track $tech met1 [incr k]]
} else {
    # VSS rail on the p+ bar, symmetric about the bar's centre line, with its
    # pin on the track below that line
    set vss_y   [expr {$ring_n_y1 + $ring / 2.0}]
    set vss_pin [tech::track $tech met1 [expr {[tech::track_above $tech met1 $vss_y] - 1}]]
    set vss_lo  [expr {$vss_pin - $m1half}]
    set vss_hi  [expr {2 * $vss_y - $vss_lo}]
}
set pc_n_lo   [expr {max($inner + [r pc_diff], $inner + [r li_space] + [r li_pc])}]
set pc_y(n)   [expr {$pc_n_lo + $c / 2.0}]
set yb(n)     [expr {$pc_n_lo + $c + [r pc_diff]}]
set gate_y(n) $pc_y(n)
for {set j 1} {$j <= 3} {incr j} {
    set lane_y(n,$j) [expr {$pc_y(n) + $j * ($lanew + $lanegap)}]
}
set ring_n_y2 [expr {max($yb(n) + $wtop(n) + [r ndiff_ptap],
                         $lane_y(n,3) + $c / 2.0 + [r li_space],
                         $yb(n) + $wtop(n) + [r endcap] + [r poly_tap]) + $ring}]

# middle: n+ ring, channel tracks for the signal pins
set ring_p_y1 [expr {$ring_n_y2 + [r well_diff_ptap]}]
set k [tech::track_above $tech met1 [expr {$lane_y(n,3) + $lanew / 2.0 + $lanegap + $vhalf}]]
foreach net $channel {
    set track($net) [tech::track $tech met1 $k]
    incr k
}
set chan_top [expr {$track([lindex $channel end]) + $vhalf}]

# PMOS: diffusion above the ring, lanes counted down from the gate contacts
set yb(p) [expr {$ring_p_y1 + $ring + [r diff_tap]}]
set lane3_low [expr {$chan_top + $lanegap + $lanew / 2.0}]
set pc_y(p) [expr {$yb(p) + $wtop(p) + [r pc_pdiff] + $c / 2.0}]
set lane3 [expr {$pc_y(p) - 3 * ($lanew + $lanegap)}]
if {$lane3 < $lane3_low} {
    set shift [expr {$lane3_low - $lane3}]
    set yb(p) [expr {$yb(p) + $shift}]
    set pc_y(p) [expr {$pc_y(p) + $shift}]
}
set gate_y(p) $pc_y(p)
for {set j 1} {$j <= 3} {incr j} {
    set lane_y(p,$j) [expr {$pc_y(p) - $j * ($lanew + $lanegap)}]
}
set pc_p_hi [expr {$pc_y(p) + $c / 2.0}]
set ring_p_y2 [expr {max($pc_p_hi + [r pc_diff], $pc_p_hi + [r li_pc] + [r li_space]) + $ring}]
set well_top [expr {$ring_p_y2 + [r well_enclosure]}]

# outline from the wider row and the keep-out at both sides. Each ring hugs
# its own row: a stretch of p+ ring with no device beside it gets a thin HVI
# that Magic widens to 0.84 um, into the keep-out.
if {$form eq "cell"} {
    set ring_x1 [expr {[r keepout] + [r well_enclosure]}]
    set side [expr {max([r ndiff_ptap], [r diff_tap])}]
    set x0 [expr {$ring_x1 + $ring + $side}]
    foreach kind {n p} {
        set ring_x2($kind) [expr {$x0 + $width($kind) + $side + $ring}]
    }
    set wide [expr {max($ring_x2(n), $ring_x2(p)) + $ring_x1}]
    set drop_lo [r keepout]
    set edges {left bottom right top}
} else {
    # half the diffusion space to each side, so that abutting tiles keep it
    set x0 [r tile_margin]
    set wide [expr {max($width(n), $width(p)) + 2 * $x0}]
    set drop_lo [r tile_m2_margin]
    set edges {bottom top}
}
lassign [layout::outline $wide [expr {$well_top + [r keepout]}]] W H sites nrows
set drop_hi [expr {$W - $drop_lo}]

# top: near and far bus tracks under the VDDA rail
set top_track [expr {round(($H - $m1off - $m1off) / $m1pitch)}]
if {$form eq "cell"} {
    set bus(ENB) [tech::track $tech met1 [expr {$top_track - 2}]]
    set bus(VBP) [tech::track $tech met1 [expr {$top_track - 3}]]
    if {$bus(VBN) + $m1half > $gate_y(n) - $vhalf - [r m1_space]} {
        error "ltg_dcell: VBN bus track at $bus(VBN) runs into the NMOS gate contacts"
    }
} else {
    # four buses: the VDDA rail narrows to clear the via pads of the top one
    foreach net {VBP ENB EN VBN} j {4 3 2 1} {
        set bus($net) [tech::track $tech met1 [expr {$top_track - $j}]]
    }
    set vdda_pin [tech::track $tech met1 $top_track]
    set vdda_lo  [expr {$vdda_pin - $m1half}]
    if {$bus(VBN) + $vhalf + [r m1_space] > $vdda_lo + 1e-6} {
        error "ltg_dcell: VBN bus via pads at $bus(VBN) run into the VDDA rail"
    }
    if {$vss_hi + [r m1_space] > $gate_y(n) - $vhalf + 1e-6} {
        error "ltg_dcell: VSS rail on the p+ bar runs into the NMOS gate contacts"
    }
}
if {$bus(VBP) - $m1half < $gate_y(p) + $vhalf + [r m1_space]} {
    error "ltg_dcell: VBP bus track at $bus(VBP) runs into the PMOS gate contacts"
}

# ------------------------------------------------------------------------------
# Rails, rings and buses
# ------------------------------------------------------------------------------

# strap x positions from a to b, at most 2.5 um apart
proc strap_xs {a b} {
    set count [expr {max(2, int(ceil(($b - $a) / 2.5)))}]
    set xs {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend xs [expr {round(($a + $j * ($b - $a) / $count) * 200) / 200.0}]
    }
    return $xs
}

if {$form eq "cell"} {
    layout::rails $W $H
    layout::guard_ring p $ring_x1 $ring_n_y1 $ring_x2(n) $ring_n_y2
    layout::guard_ring n $ring_x1 $ring_p_y1 $ring_x2(p) $ring_p_y2

    # ring to rail straps
    foreach {kind y_ring y_rail} [list n $ring_n_y1 $m1off p $ring_p_y2 [expr {$H - $m1off}]] {
        set span [expr {$ring_x2($kind) - $ring_x1 - 2 * $ring - 0.4}]
        set count [expr {max(2, int($span / 2.5))}]
        set straps {}
        for {set j 0} {$j <= $count} {incr j} {
            set x [expr {$ring_x1 + $ring + 0.2 + $j * $span / $count}]
            lappend straps [expr {round($x * 200) / 200.0}]
        }
        layout::strap $straps $y_ring $y_rail
    }
} else {
    layout::paint metal1 0 $vss_lo $W $vss_hi
    layout::paint metal1 0 $vdda_lo $W $H
    layout::ring_bars p 0 $W $ring_n_y1 $ring_n_y2
    layout::ring_bars n 0 $W $ring_p_y1 $ring_p_y2

    # VSS: contacts on the bar under the rail; VDDA: li straps up to the rail.
    # Both keep clear of the sides for the contacts of the next tile.
    set edge [expr {[r mcon] / 2.0 + 0.1}]
    foreach x [strap_xs $edge [expr {$W - $edge}]] {
        layout::mcon $x $vss_y 0
    }
    layout::strap [strap_xs $edge [expr {$W - $edge}]] $ring_p_y2 [expr {($vdda_lo + $H) / 2.0}]

    # Beyond the NMOS row the bottom bar has no device beside it, and Magic
    # widens the thin HVI of a lone bar to 0.84 um, into the keep-out. The
    # bar is thickened there instead, so that its own HVI is that wide.
    set x_end [expr {$x0 + $width(n) + [r ndiff_ptap]}]
    if {$x_end < $W} {
        layout::paint mvpsd $x_end $ring_n_y1 $W \
            [expr {$ring_n_y1 + [r hvi_min] - 2 * [r hvi_grow]}]
    }
}

foreach net {EN VBN ENB VBP} {
    layout::paint metal1 0 [expr {$bus($net) - $m1half}] $W [expr {$bus($net) + $m1half}]
}

# ------------------------------------------------------------------------------
# Devices and local wiring
# ------------------------------------------------------------------------------

set drops {}
set groups {}
foreach kind {n p} {
    set spec [dict get $rows $kind]
    set rail [dict get $spec rail]
    set lanes [dict get $spec lanes]
    if {$kind eq "n"} {
        set pad -1
        set pad_ring [expr {$ring_n_y1 + $ring}]
    } else {
        set pad 1
        set pad_ring [expr {$ring_p_y2 - $ring}]
    }

    # islands
    set placed {}
    set x $x0
    set first_group ""
    foreach island $islands($kind) {
        set yb_island [expr {$kind eq "n" ? $yb(n) : $yb(p) + $wtop(p) - [lindex $island 0]}]
        set terminals [layout::island $kind $x $yb_island $island $pad $pc_y($kind)]
        set next [expr {$x + [layout::island_width $island]}]
        foreach term $terminals {
            lappend placed $term
            if {[lindex $term 0] eq "gate" && [lindex $term 1] in {DL DR}} {
                if {$first_group eq ""} { set first_group $x }
                set last_group $next
            }
        }
        set x [expr {$next + [r diff_space]}]
    }

    # matched group label over the starving device and its dummies
    if {$kind eq "n"} {
        set y_lo [expr {$pc_y(n) - $c / 2.0 - [r poly_pc]}]
        set y_hi [expr {$yb(n) + $wtop(n) + [r endcap]}]
    } else {
        set y_lo [expr {$yb(p) - [r endcap]}]
        set y_hi [expr {$pc_y(p) + $c / 2.0 + [r poly_pc]}]
    }
    lappend groups [list [dict get $spec name] $first_group $y_lo $last_group $y_hi]

    # source and drain contacts
    set lane_x {}
    foreach term $placed {
        if {[lindex $term 0] ne "contact"} {
            continue
        }
        lassign $term - net cx y1 y2
        set lo [expr {$y1 - $li_over}]
        set hi [expr {$y2 + $li_over}]
        if {$net eq $rail} {
            if {$pad < 0} { set lo $pad_ring } else { set hi $pad_ring }
        } else {
            set j [expr {[dict exists $lanes $net] ? [dict get $lanes $net] : 3}]
            set y $lane_y($kind,$j)
            set lo [expr {min($lo, $y - $c / 2.0)}]
            set hi [expr {max($hi, $y + $c / 2.0)}]
            layout::mcon $cx $y 0
            layout::paint metal1 [expr {$cx - $sd_half}] [expr {$y - $lanew / 2.0}] \
                                 [expr {$cx + $sd_half}] [expr {$y + $lanew / 2.0}]
            layout::lane_add $kind$j [expr {$cx - $sd_half}] [expr {$cx + $sd_half}] $net
            if {$j == 3} {
                lappend drops [list $net $kind $j $cx $track($net)]
            } else {
                dict lappend lane_x $net $cx
            }
        }
        layout::paint locali [expr {$cx - $c / 2.0}] $lo [expr {$cx + $c / 2.0}] $hi
    }
    dict for {net xs} $lane_x {
        set j [dict get $lanes $net]
        set y $lane_y($kind,$j)
        set a [expr {[tcl::mathfunc::min {*}$xs] - $sd_half}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + $sd_half}]
        layout::paint metal1 $a [expr {$y - $lanew / 2.0}] $b [expr {$y + $lanew / 2.0}]
        layout::lane_add $kind$j $a $b $net
    }

    # gate contacts: dummies to the ring, the rest joined per net on met1
    set runs {}
    set current ""
    foreach term $placed {
        if {[lindex $term 0] ne "gate"} {
            continue
        }
        lassign $term - name net gx
        if {$net eq $rail} {
            set y $pc_y($kind)
            if {$pad < 0} {
                layout::paint locali [expr {$gx - $c / 2.0}] $pad_ring [expr {$gx + $c / 2.0}] $y
            } else {
                layout::paint locali [expr {$gx - $c / 2.0}] $y [expr {$gx + $c / 2.0}] $pad_ring
            }
            if {$current ne ""} { lappend runs $current }
            set current ""
            continue
        }
        if {$current ne "" && [lindex $current 0] eq $net} {
            lset current 2 $gx
        } else {
            if {$current ne ""} { lappend runs $current }
            set current [list $net $gx $gx]
        }
    }
    if {$current ne ""} { lappend runs $current }

    set gy $gate_y($kind)
    foreach run $runs {
        lassign $run net a b
        foreach term $placed {
            if {[lindex $term 0] eq "gate" && [lindex $term 2] eq $net &&
                [lindex $term 3] >= $a && [lindex $term 3] <= $b} {
                layout::mcon [lindex $term 3] $gy 0
            }
        }
        set x1 [expr {$a - $gate_half}]
        set x2 [expr {$b + $gate_half}]
        layout::paint metal1 $x1 [expr {$gy - $vhalf}] $x2 [expr {$gy + $vhalf}]
        layout::lane_add ${kind}G $x1 $x2 $net
        if {$net eq [dict get $spec near]} {
            set xs [expr {($a + $b) / 2.0}]
            layout::paint metal1 [expr {$xs - $vhalf}] [expr {min($gy, $bus($net))}] \
                                 [expr {$xs + $vhalf}] [expr {max($gy, $bus($net))}]
        } elseif {$net eq [dict get $spec far] || [info exists bus($net)]} {
            # the far bus of this row, or the other row's enable bus, which
            # the power-down device's gate crosses the cell to reach
            lappend drops [list $net $kind G [expr {($a + $b) / 2.0}] $bus($net)]
        } else {
            lappend drops [list $net $kind G [expr {($a + $b) / 2.0}] $track($net)]
        }
    }
}

# ------------------------------------------------------------------------------
# met2 drops to the channel and the far buses
# ------------------------------------------------------------------------------

# gate drops first: their met1 can only run inside their own run
set ordered [concat [lsearch -all -inline -index 2 $drops G] \
                 [lsearch -all -inline -index 2 -not $drops G]]
set chan_x {}
foreach drop $ordered {
    lassign $drop net kind lane x y_to
    set y_lane [expr {$lane eq "G" ? $gate_y($kind) : $lane_y($kind,$lane)}]
    set xt [layout::drop $net $kind$lane $y_lane $x $y_to $drop_lo $drop_hi]
    if {$net in $channel} {
        dict lappend chan_x $net $xt
    }
}

# channel lines, one pin each
set pad_half [expr {[r via1] / 2.0 + [r via1_dir]}]
foreach net $channel {
    set xs [dict get $chan_x $net]
    set a [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}]
    set y $track($net)
    layout::paint metal1 $a [expr {$y - $m1half}] $b [expr {$y + $m1half}]
    layout::pin $net metal1 $a [expr {$y - $m1half}] $b [expr {$y + $m1half}] \
        [expr {[string match OUT* $net] ? "output" : "input"}] signal
}
foreach net {VBN VBP EN ENB} {
    layout::pin $net metal1 0 [expr {$bus($net) - $m1half}] $W [expr {$bus($net) + $m1half}] \
        input [expr {[string match VB* $net] ? "analog" : "signal"}]
}
if {$form eq "cell"} {
    layout::pin VDDA metal1 0 [expr {$H - 2 * $m1off}] $W $H inout power
    layout::pin VSS  metal1 0 0 $W [expr {2 * $m1off}] inout ground
} else {
    layout::pin VDDA metal1 0 $vdda_lo $W [expr {$vdda_pin + $m1half}] inout power
    layout::pin VSS  metal1 0 $vss_lo $W [expr {$vss_pin + $m1half}] inout ground
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

foreach group $groups {
    layout::group {*}$group
}
layout::keepout_check $W $H $edges
layout::finish $cell $W $H $root $generator $started \
    [format "%.2f x %.2f um, %d rows, %d sites, area %.1f um2" $W $H $nrows $sites [expr {$W * $H}]] \
    $edges [expr {$form eq "cell"}]
