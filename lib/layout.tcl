# ==============================================================================
# layout.tcl : shared Magic procedures for the cell generators
# ==============================================================================
#
# Conventions that the layout check reads:
#   rows       height a whole number of unithd rows (two at least), width a
#              whole number of sites; VSS rail on met1 along the bottom edge,
#              VDDA rail on met1 along the top edge, both over the full width
#   rings      a closed mvpsubdiff ring (contacts, li1) around the NMOS, tied to
#              VSS; a closed mvnsubdiff ring in n-well around the PMOS, tied
#              to VDDA; drawn by layout::guard_ring only
#   groups     a label on the comment layer with text group:NAME whose box
#              covers the matched devices of the group and their dummies
#   dummies    same W and L as the group device, gate, source and drain tied
#              to the rail (VSS for NMOS, VDDA for PMOS), one at each end of
#              every row of the group
#   pins       port labels on met1 (centre on a horizontal track) or met2
#              (centre on a vertical track); the rails are the VDDA and VSS pins
#   keep-out   n-well and HVI at least 1.0 um inside each cell edge; the LEF
#              carries it as OBS on every routing layer without pins
#
# Units: every coordinate here is in um, rounded to the 5 nm grid on paint.

source [file join [file dirname [info script]] tech.tcl]
source [file join [file dirname [info script]] schematic.tcl]

namespace eval layout {
    variable scale   200
    variable tech    {}
    variable extents {}
    variable lanes   {}
    variable tracks  {}
    variable pins    {}

    # thick-oxide device rules (sky130A, Magic full style)
    variable rule [dict create \
        cont            0.17  \
        cont_gate       0.055 \
        diff_cont       0.04  \
        diff_cont_dir   0.06  \
        diff_width      0.29  \
        diff_space      0.30  \
        overhang        0.25  \
        endcap          0.13  \
        ndiff_ptap      0.37  \
        diff_tap        0.27  \
        well_diff_ptap  0.76  \
        ptap_well       0.13  \
        well_enclosure  0.33  \
        ndiff_well      0.34  \
        pc_diff         0.19  \
        pc_pdiff        0.235 \
        poly_pc         0.05  \
        poly_tap        0.055 \
        li_width        0.17  \
        li_space        0.17  \
        li_cont         0.08  \
        li_pc           0.09  \
        tap_cont_dir    0.12  \
        ring_width      0.23  \
        mcon            0.17  \
        m1_mcon         0.03  \
        m1_mcon_dir     0.06  \
        m1_width        0.14  \
        m1_space        0.14  \
        via1            0.26  \
        via1_dir        0.03  \
        m2_width        0.14  \
        m2_space        0.14  \
        hvi_grow        0.185 \
        hvi_min         0.84  \
        keepout         1.0   \
        tile_margin     0.15  \
        tile_m2_margin  0.07  \
    ]
}

proc layout::r {name} {
    variable rule
    return [dict get $rule $name]
}

# ------------------------------------------------------------------------------
# Cell set-up and painting
# ------------------------------------------------------------------------------

proc layout::init {cellname} {
    variable tech
    variable extents
    variable lanes
    variable tracks
    variable pins
    variable scale
    set tech [tech::read_lef]
    set extents {}
    set lanes {}
    set tracks {}
    set pins {}
    units internal
    snap internal
    drc off
    cellname rename (UNNAMED) $cellname
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    box values 0 0 0 0
    return $tech
}

proc layout::i {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc layout::box_um {x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    return [list $x1 $y1 $x2 $y2]
}

# paint one rectangle and keep the layer's bounding box
proc layout::paint {layer x1 y1 x2 y2} {
    variable extents
    lassign [box_um $x1 $y1 $x2 $y2] x1 y1 x2 y2
    if {$x2 - $x1 < 0.0049 || $y2 - $y1 < 0.0049} {
        error "layout::paint: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    magic::paint $layer
    if {[dict exists $extents $layer]} {
        lassign [dict get $extents $layer] a b c d
        dict set extents $layer [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                                      [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    } else {
        dict set extents $layer [list $x1 $y1 $x2 $y2]
    }
}

# rectangle centred on x, y
proc layout::paint_at {layer x y width height} {
    paint $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                 [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc layout::extent {layer} {
    variable extents
    if {![dict exists $extents $layer]} {
        return {}
    }
    return [dict get $extents $layer]
}

# li1 to met1 contact with its met1 landing (0.06 overlap along x)
proc layout::mcon {x y {landing 1}} {
    set c [r mcon]
    if {$landing} {
        paint_at metal1 $x $y [expr {$c + 2 * [r m1_mcon_dir]}] [expr {$c + 2 * [r m1_mcon]}]
    }
    paint_at locali $x $y $c $c
    paint_at mcon $x $y $c $c
}

# met1 to met2 via with its landings (met1 longer in x, met2 in y)
proc layout::via1 {x y} {
    set v [r via1]
    set d [r via1_dir]
    paint_at metal1 $x $y [expr {$v + 2 * $d}] $v
    paint_at metal2 $x $y $v [expr {$v + 2 * $d}]
    paint_at via1 $x $y $v $v
}

# ------------------------------------------------------------------------------
# Outline, rails and pins
# ------------------------------------------------------------------------------

# Snaps a wanted size up to whole sites and whole rows (two rows at least).
proc layout::outline {width height} {
    variable tech
    set site [dict get $tech site width]
    set row [dict get $tech site height]
    set sites [expr {int(ceil($width / $site - 1e-6))}]
    set rows [expr {max(2, int(ceil($height / $row - 1e-6)))}]
    return [list [expr {$sites * $site}] [expr {$rows * $row}] $sites $rows]
}

# VSS on the bottom edge, VDDA on the top edge, each centred on a met1 track
proc layout::rails {width height} {
    variable tech
    set offset [dict get $tech layers met1 offset]
    set half $offset
    set top [expr {$height - $offset}]
    if {![tech::on_track $tech met1 $top]} {
        error "layout::rails: top rail at $top is off the met1 tracks"
    }
    paint metal1 0 0 $width [expr {2 * $half}]
    paint metal1 0 [expr {$height - 2 * $half}] $width $height
    return [list 0 [expr {2 * $half}] [expr {$height - 2 * $half}] $height]
}

# Fails unless a pin rectangle is on met1 centred on a horizontal track or
# on met2 centred on a vertical track.
proc layout::pin_check {tech name layer x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    switch -- $layer {
        metal1 {
            if {![tech::on_track $tech met1 $cy]} {
                error "layout::pin: $name at y $cy is off the met1 tracks"
            }
        }
        metal2 {
            if {![tech::on_track $tech met2 $cx]} {
                error "layout::pin: $name at x $cx is off the met2 tracks"
            }
        }
        default {
            error "layout::pin: $name on $layer; pins go on metal1 or metal2"
        }
    }
}

# Port label on the rectangle; met1 pins must be centred on a horizontal
# track and met2 pins on a vertical one.
proc layout::pin {name layer x1 y1 x2 y2 {class ""} {use ""}} {
    variable tech
    variable pins
    pin_check $tech $name $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[llength $pins] + 1}]
    if {$class ne ""} { port class $class }
    if {$use ne ""}   { port use $use }
    lappend pins $name $layer
}

# label on the comment layer marking one matched group
proc layout::group {name x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label "group:$name" c comment
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Tap and contact layers of a ring: p around NMOS (tied to VSS), n around
# PMOS in an n-well (tied to VDDA).
proc layout::tap_layers {kind who} {
    switch -- $kind {
        p       { return {mvpsd mvpsc} }
        n       { return {mvnsd mvnsc} }
        default { error "$who: kind '$kind' is neither p nor n" }
    }
}

# Closed ring of tap diffusion with contacts and li1 all round, with its
# n-well for kind n. The box is the ring's outer edge.
proc layout::guard_ring {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind layout::guard_ring] tap cont
    set w [r ring_width]
    set c [r cont]
    set e [r tap_cont_dir]
    if {$x2 - $x1 < 4 * $w || $y2 - $y1 < 4 * $w} {
        error "layout::guard_ring: ring $x1 $y1 $x2 $y2 is too small"
    }
    if {$kind eq "n"} {
        set g [r well_enclosure]
        paint nwell [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }

    # sides
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        paint $tap {*}$side
        paint locali {*}$side
    }

    # contacts: long strips, cut into squares on output
    set m [expr {($w - $c) / 2.0}]
    set inner [expr {$w + $c}]
    paint $cont [expr {$x1 + $e}] [expr {$y1 + $m}] [expr {$x2 - $e}] [expr {$y1 + $m + $c}]
    paint $cont [expr {$x1 + $e}] [expr {$y2 - $m - $c}] [expr {$x2 - $e}] [expr {$y2 - $m}]
    paint $cont [expr {$x1 + $m}] [expr {$y1 + $inner}] [expr {$x1 + $m + $c}] [expr {$y2 - $inner}]
    paint $cont [expr {$x2 - $m - $c}] [expr {$y1 + $inner}] [expr {$x2 - $m}] [expr {$y2 - $inner}]
    return [list $x1 $y1 $x2 $y2]
}

# The two horizontal bars of a ring whose outer box is y1 to y2, from x1 to
# x2, for a tile whose neighbours continue them. The contact strips stop
# short of both ends, so that the cuts of two abutting tiles keep their
# spacing. kind n also paints the n-well, past both ends by its enclosure,
# so that a tile alone passes DRC and its neighbour's well covers the overlap.
proc layout::ring_bars {kind x1 x2 y1 y2} {
    lassign [tap_layers $kind layout::ring_bars] tap cont
    set w [r ring_width]
    set c [r cont]
    set e [r tap_cont_dir]
    if {$kind eq "n"} {
        set g [r well_enclosure]
        paint nwell [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    set m [expr {($w - $c) / 2.0}]
    foreach {lo hi} [list $y1 [expr {$y1 + $w}] [expr {$y2 - $w}] $y2] {
        paint $tap $x1 $lo $x2 $hi
        paint locali $x1 $lo $x2 $hi
        paint $cont [expr {$x1 + $e}] [expr {$lo + $m}] [expr {$x2 - $e}] [expr {$lo + $m + $c}]
    }
}

# Closing end of a ring block's ring: the side bar at x_out and the two bar
# stubs from it to x_in, where the first tile's bars begin. x_out is the
# ring's outer edge and may lie left or right of x_in.
proc layout::ring_end {kind x_out x_in y1 y2} {
    lassign [tap_layers $kind layout::ring_end] tap cont
    set w [r ring_width]
    set c [r cont]
    set e [r tap_cont_dir]
    set s [expr {$x_in > $x_out ? 1 : -1}]
    if {abs($x_in - $x_out) < 2 * $w} {
        error "layout::ring_end: end from $x_out to $x_in is too short"
    }
    if {$kind eq "n"} {
        set g [r well_enclosure]
        paint nwell [expr {$x_out - $s * $g}] [expr {$y1 - $g}] $x_in [expr {$y2 + $g}]
    }
    set x_bar [expr {$x_out + $s * $w}]
    set m [expr {($w - $c) / 2.0}]
    set inner [expr {$w + $c}]
    foreach rect [list \
        [list $x_out $y1 $x_in [expr {$y1 + $w}]] \
        [list $x_out [expr {$y2 - $w}] $x_in $y2] \
        [list $x_out $y1 $x_bar $y2]] {
        paint $tap {*}$rect
        paint locali {*}$rect
    }
    foreach lo [list [expr {$y1 + $m}] [expr {$y2 - $m - $c}]] {
        paint $cont [expr {$x_out + $s * $e}] $lo [expr {$x_in - $s * $e}] [expr {$lo + $c}]
    }
    set xm [expr {$x_out + $s * $m}]
    paint $cont $xm [expr {$y1 + $inner}] [expr {$xm + $s * $c}] [expr {$y2 - $inner}]
}

# li1 straps from a ring side to a met1 rail, each ending in one mcon
proc layout::strap {xs y_ring y_rail} {
    set c [r mcon]
    foreach x $xs {
        paint locali [expr {$x - $c / 2.0}] [expr {min($y_ring, $y_rail - $c / 2.0)}] \
                     [expr {$x + $c / 2.0}] [expr {max($y_ring, $y_rail + $c / 2.0)}]
        mcon $x $y_rail 0
    }
}

# ------------------------------------------------------------------------------
# Diffusion chains
# ------------------------------------------------------------------------------

# Builds the islands of one row. devices is a list of dicts {name d g s w l nf}
# in placement order. A device continues the current island when it has the
# same finger width and shares the island's last net; otherwise a new island
# starts, with its first net chosen so that the next device can follow.
# Returns a list of islands; each island is {w items}, items alternating
# {net} and {gate name l}, starting and ending with a net.
proc layout::chains {devices} {
    set islands {}
    set items {}
    set width ""
    set count [llength $devices]
    for {set k 0} {$k < $count} {incr k} {
        set dev [lindex $devices $k]
        set d [dict get $dev d]
        set s [dict get $dev s]
        set nf [dict get $dev nf]
        set fw [dict get $dev w]
        set last [lindex $items end]
        if {[llength $items] && $fw == $width && ($last eq $d || $last eq $s)} {
            set start $last
        } else {
            if {[llength $items]} {
                lappend islands [list $width $items]
            }
            set width $fw
            set start $s
            set next [lindex $devices [expr {$k + 1}]]
            if {$next ne "" && [dict get $next w] == $fw} {
                foreach first [list $s $d] {
                    set end [expr {$nf % 2 ? ($first eq $s ? $d : $s) : $first}]
                    if {$end in [list [dict get $next d] [dict get $next s]]} {
                        set start $first
                        break
                    }
                }
            }
            set items [list $start]
        }
        set net $start
        for {set f 0} {$f < $nf} {incr f} {
            set net [expr {$net eq $d ? $s : $d}]
            lappend items [list gate [dict get $dev name] [dict get $dev g] \
                               [dict get $dev l] $f] $net
        }
    }
    if {[llength $items]} {
        lappend islands [list $width $items]
    }
    return $islands
}

# Width of one island along x
proc layout::island_width {island} {
    set end [expr {[r cont_gate] + [r cont] + [r diff_cont]}]
    set inner [expr {2 * [r cont_gate] + [r cont]}]
    set items [lindex $island 1]
    set total 0.0
    set n [llength $items]
    for {set k 0} {$k < $n} {incr k} {
        set item [lindex $items $k]
        if {[lindex $item 0] eq "gate"} {
            set total [expr {$total + [lindex $item 3]}]
        } elseif {$k == 0 || $k == $n - 1} {
            set total [expr {$total + $end}]
        } else {
            set total [expr {$total + $inner}]
        }
    }
    return $total
}

# Draws one island with its bottom-left at x, diffusion from yb to yb + w.
# kind n or p; pad is -1 (gate contacts below) or +1 (above). Returns the
# list of placed terminals: {contact net x} and {gate name net x l f}.
proc layout::island {kind x yb island pad y_pc} {
    lassign $island w items
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set fet  [expr {$kind eq "n" ? "mvnmos" : "mvpmos"}]
    set dc   [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]
    set yt [expr {$yb + $w}]
    set c [r cont]
    set end [expr {[r cont_gate] + $c + [r diff_cont]}]
    set inner [expr {2 * [r cont_gate] + $c}]
    set total [island_width $island]
    paint $diff $x $yb [expr {$x + $total}] $yt

    set placed {}
    set cursor $x
    set n [llength $items]
    set pc_lo [expr {$y_pc - $c / 2.0}]
    set pc_hi [expr {$y_pc + $c / 2.0}]
    for {set k 0} {$k < $n} {incr k} {
        set item [lindex $items $k]
        if {[lindex $item 0] eq "gate"} {
            lassign $item - name net l f
            set gx [expr {$cursor + $l / 2.0}]
            paint $fet $cursor $yb [expr {$cursor + $l}] $yt
            if {$pad < 0} {
                paint poly $cursor [expr {$yt}] [expr {$cursor + $l}] [expr {$yt + [r endcap]}]
                paint poly $cursor [expr {$pc_lo - [r poly_pc]}] [expr {$cursor + $l}] $yb
            } else {
                paint poly $cursor [expr {$yb - [r endcap]}] [expr {$cursor + $l}] $yb
                paint poly $cursor $yt [expr {$cursor + $l}] [expr {$pc_hi + [r poly_pc]}]
            }
            paint locali [expr {$gx - $c / 2.0}] [expr {$pc_lo - [r li_pc]}] \
                         [expr {$gx + $c / 2.0}] [expr {$pc_hi + [r li_pc]}]
            paint_at pc $gx $y_pc $c $c
            lappend placed [list gate $name $net $gx $l $f]
            set cursor [expr {$cursor + $l}]
        } else {
            set net $item
            set span [expr {($k == 0 || $k == $n - 1) ? $end : $inner}]
            if {$k == 0} {
                set cx [expr {$cursor + [r diff_cont] + $c / 2.0}]
            } else {
                set cx [expr {$cursor + [r cont_gate] + $c / 2.0}]
            }
            set m [r diff_cont_dir]
            paint $dc [expr {$cx - $c / 2.0}] [expr {$yb + $m}] [expr {$cx + $c / 2.0}] [expr {$yt - $m}]
            lappend placed [list contact $net $cx $yb $yt]
            set cursor [expr {$cursor + $span}]
        }
    }
    return $placed
}

# ------------------------------------------------------------------------------
# Lanes and met2 tracks
# ------------------------------------------------------------------------------

# A lane is one horizontal met1 level inside a row. Every met1 piece on a
# lane is kept as {x1 x2 net}, so that a new piece can be tested for room.
proc layout::lane_add {lane x1 x2 net} {
    variable lanes
    dict lappend lanes $lane [list $x1 $x2 $net]
}

# 1 when no piece {a b net} of another net comes within space of lo to hi
proc layout::span_free {pieces lo hi net space} {
    foreach piece $pieces {
        lassign $piece a b other
        if {$other ne $net && $lo < $b + $space - 1e-6 && $hi > $a - $space + 1e-6} {
            return 0
        }
    }
    return 1
}

proc layout::lane_free {lane x1 x2 net} {
    variable lanes
    if {![dict exists $lanes $lane]} {
        return 1
    }
    return [span_free [dict get $lanes $lane] $x1 $x2 $net [r m1_space]]
}

# met2 track occupancy: x -> list of {y1 y2 net}
proc layout::track_free {x y1 y2 net} {
    variable tracks
    set key [format %.3f $x]
    if {![dict exists $tracks $key]} {
        return 1
    }
    return [span_free [dict get $tracks $key] $y1 $y2 $net [r m2_space]]
}

proc layout::track_add {x y1 y2 net} {
    variable tracks
    dict lappend tracks [format %.3f $x] [list $y1 $y2 $net]
}

# Joins a point on a lane to a met1 level elsewhere by a met2 wire on the
# nearest free vertical track within reach. Returns the track x.
proc layout::drop {net lane y_lane x_from y_to xmin xmax {reach 3.0}} {
    variable tech
    set half [expr {([r via1] + 2 * [r via1_dir]) / 2.0}]
    set k0 [tech::track_above $tech met2 [expr {$x_from - $reach}]]
    set candidates {}
    for {set k $k0} {[set x [tech::track $tech met2 $k]] <= $x_from + $reach} {incr k} {
        if {$x - $half < $xmin || $x + $half > $xmax} {
            continue
        }
        lappend candidates [list [expr {abs($x - $x_from)}] $x]
    }
    set vhalf [expr {[r via1] / 2.0 + [r via1_dir]}]
    set ylo [expr {min($y_lane, $y_to) - $vhalf}]
    set yhi [expr {max($y_lane, $y_to) + $vhalf}]
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        set a [expr {min($x, $x_from) - $half}]
        set b [expr {max($x, $x_from) + $half}]
        if {![lane_free $lane $a $b $net] || ![track_free $x $ylo $yhi $net]} {
            continue
        }
        lane_add $lane $a $b $net
        # a wire of the same net close by on this track is joined, not spaced
        variable tracks
        set key [format %.3f $x]
        if {[dict exists $tracks $key]} {
            foreach piece [dict get $tracks $key] {
                lassign $piece p q other
                if {$other eq $net && $ylo < $q + [r m2_space] && $yhi > $p - [r m2_space]} {
                    set gap_lo [expr {min($yhi, $q)}]
                    set gap_hi [expr {max($ylo, $p)}]
                    if {$gap_hi > $gap_lo} {
                        paint metal2 [expr {$x - [r via1] / 2.0}] $gap_lo \
                                     [expr {$x + [r via1] / 2.0}] $gap_hi
                    }
                    set ylo [expr {min($ylo, $p)}]
                    set yhi [expr {max($yhi, $q)}]
                }
            }
        }
        track_add $x $ylo $yhi $net
        set lh [expr {[r via1] / 2.0}]
        paint metal1 $a [expr {$y_lane - $lh}] $b [expr {$y_lane + $lh}]
        # a piece of the same net closer than the met1 space on this lane is
        # joined, not left as a notch
        variable lanes
        foreach piece [dict get $lanes $lane] {
            lassign $piece p q other
            if {$other ne $net} {
                continue
            }
            foreach {lo hi} [list $q $a $b $p] {
                if {$hi - $lo > 1e-6 && $hi - $lo < [r m1_space] - 1e-6} {
                    paint metal1 $lo [expr {$y_lane - $lh}] $hi [expr {$y_lane + $lh}]
                }
            }
        }
        via1 $x $y_lane
        # a short wire between two via pads is drawn pad-wide, to leave no notch
        set wire [r m2_width]
        if {abs($y_lane - $y_to) < 2 * $vhalf + [r m2_space]} {
            set wire [r via1]
        }
        paint metal2 [expr {$x - $wire / 2.0}] $ylo [expr {$x + $wire / 2.0}] $yhi
        via1 $x $y_to
        return $x
    }
    error "layout::drop: no free met2 track for $net near x $x_from on $lane"
}

# ------------------------------------------------------------------------------
# Keep-out and LEF
# ------------------------------------------------------------------------------

# Fails when n-well or the HVI that Magic grows around thick-oxide
# diffusion comes closer than the keep-out to a cell edge of sides. A tile
# of a ring block keeps it at its top and bottom only.
proc layout::keepout_check {width height {sides {left bottom right top}}} {
    set k [r keepout]
    set boxes {}
    if {[set e [extent nwell]] ne ""} {
        lappend boxes nwell $e
    }
    set g [r hvi_grow]
    foreach layer {mvndiff mvpdiff mvpsd mvnsd mvnmos mvpmos} {
        if {[set e [extent $layer]] ne ""} {
            lassign $e a b c d
            lappend boxes "HVI around $layer" \
                [list [expr {$a - $g}] [expr {$b - $g}] [expr {$c + $g}] [expr {$d + $g}]]
        }
    }
    foreach {what e} $boxes {
        lassign $e a b c d
        if {("left" in $sides && $a < $k - 1e-6) || ("bottom" in $sides && $b < $k - 1e-6) ||
            ("right" in $sides && $c > $width - $k + 1e-6) ||
            ("top" in $sides && $d > $height - $k + 1e-6)} {
            error "layout::keepout_check: $what $e within $k um of the edge\
                   of the $width x $height cell"
        }
    }
}

# Routing layers named inside the PIN blocks of a LEF text. LAYER lines
# stand only in PORT and OBS blocks, so an OBS ends the pin part.
proc layout::lef_pin_layers {text} {
    set used {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN   { set inside 1 }
            OBS   { set inside 0 }
            LAYER {
                if {$inside && [lindex $words 1] ni $used} {
                    lappend used [lindex $words 1]
                }
            }
        }
    }
    if {![llength $used]} {
        error "layout::lef_pin_layers: no pin layers in the LEF"
    }
    return $used
}

# Writes Magic's LEF, then adds the keep-out band as OBS on every routing
# layer that carries no pin, and a first line naming the generator.
proc layout::write_lef {path width height generator {sides {left bottom right top}}} {
    variable pins
    variable tech
    lef write $path
    set fd [open $path]
    set text [read $fd]
    close $fd

    # Magic writes every connected shape of a port into its PIN
    set used [lef_pin_layers $text]
    set k [r keepout]
    foreach side $sides {
        if {$side ni {left bottom right top}} {
            error "layout::write_lef: unknown side '$side'"
        }
    }
    set band {}
    foreach side {bottom top left right} rect [list \
        [list 0 0 $width $k] \
        [list 0 [expr {$height - $k}] $width $height] \
        [list 0 $k $k [expr {$height - $k}]] \
        [list [expr {$width - $k}] $k $width [expr {$height - $k}]]] {
        if {$side in $sides} {
            lappend band $rect
        }
    }
    set extra {}
    foreach layer $tech::routing {
        if {$layer in $used} {
            continue
        }
        append extra "      LAYER $layer ;\n"
        foreach rect $band {
            append extra [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$rect]
        }
    }
    set macro [lindex [regexp -inline {MACRO (\S+)} $text] 1]
    if {[regexp {\n  OBS\n} $text]} {
        regsub {\n  OBS\n} $text "\n  OBS\n$extra" text
    } else {
        regsub "\nEND $macro\n" $text "\n  OBS\n${extra}  END\nEND $macro\n" text
    }
    set fd [open $path w]
    puts -nonewline $fd "# generated by $generator; keep-out OBS added by lib/layout.tcl\n$text"
    close $fd
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Fixes the cell's outline, runs Magic's full DRC, prints the summary line
# and the DRC count, writes the .mag, GDS and (unless lef is 0) the LEF
# under build/ and leaves
# Magic, with status 1 when DRC found errors.
proc layout::finish {cell width height root generator started summary
                     {sides {left bottom right top}} {lef 1}} {
    box values 0 0 [i $width] [i $height]
    property FIXED_BBOX "0 0 [i $width] [i $height]"
    property LEFclass BLOCK

    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set why [drc listall why]
    set errors 0
    foreach {text boxes} $why {
        incr errors [llength $boxes]
    }
    puts "$cell: $summary"
    puts "$cell: DRC errors $errors"
    if {$errors > 0} {
        foreach {text boxes} $why {
            puts "  $text : [llength $boxes] [lrange $boxes 0 2]"
        }
    }

    cd [file join $root build mag]
    save $cell
    gds write [file join $root build gds $cell.gds]
    if {$lef} {
        write_lef [file join $root build lef $cell.lef] $width $height $generator $sides
    }
    puts [format "%s: Magic time %.1f s" $cell \
              [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]]
    if {$errors > 0} {
        exit 1
    }
    quit -noprompt
}
