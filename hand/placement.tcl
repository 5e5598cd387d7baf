# ==============================================================================
# placement.tcl : least gap to kit cells from n-well and metal
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] lib check_layout.tcl]

namespace eval hand_place {
    # HV n-well to LV n-well (nwell.8) and met1 spacing (met1.2), in um
    variable hv_lv_space 2.0
    variable m1_space    0.14
}

# Rectangles of the layers in a .mag file and in every subcell under it,
# in nm in the file's own coordinates: {rects {layer {rect ...}} unit_nm u
# props {...}}. A subcell is read from the folder of its parent, or from the
# path on its use line.
proc hand_place::flat_rects {path layers {depth 0}} {
    if {$depth > 16} {
        error "hand placement: subcells nested more than 16 deep at $path"
    }
    set mag [checklayout::mag_nm [checklayout::read_mag $path] 10]
    set unit [dict get $mag unit_nm]
    set rects {}
    foreach layer $layers {
        if {[dict exists $mag paint $layer]} {
            dict set rects $layer [dict get $mag paint $layer]
        }
    }

    # subcells placed by their transforms
    foreach instance [dict get $mag instances] {
        lassign $instance master id folder transform array
        if {[llength $array]} {
            error "hand placement: use $id of $master in $path is an array, which is not read"
        }
        if {[llength $transform] != 6} {
            error "hand placement: use $id of $master in $path has no transform"
        }
        lassign $transform a b c d e f
        if {abs($a * $e - $b * $d) != 1 || abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1} {
            error "hand placement: use $id of $master in $path has a transform\
                   '$transform' that is not a rotation or mirror"
        }
        if {[string match {[$~]*} $folder]} {
            error "hand placement: use $id of $master in $path has an unresolved path '$folder'"
        }
        set child [file join [file dirname $path] $folder $master.mag]
        set sub [flat_rects $child $layers [expr {$depth + 1}]]
        set c [expr {$c * $unit}]
        set f [expr {$f * $unit}]
        dict for {layer list} [dict get $sub rects] {
            foreach rect $list {
                lassign $rect x1 y1 x2 y2
                set u1 [expr {$a * $x1 + $b * $y1 + $c}]
                set v1 [expr {$d * $x1 + $e * $y1 + $f}]
                set u2 [expr {$a * $x2 + $b * $y2 + $c}]
                set v2 [expr {$d * $x2 + $e * $y2 + $f}]
                dict lappend rects $layer [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                                                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
            }
        }
    }
    return [dict create rects $rects unit_nm $unit props [dict get $mag props]]
}

# Extents of a layer's rectangles in a .mag file and its subcells, in um,
# and the FIXED_BBOX if the file has one: {layer {x1 y1 x2 y2} ... bbox {...}}.
proc hand_place::read_mag {path layers} {
    set flat [flat_rects $path $layers]
    set um [expr {[dict get $flat unit_nm] / 1000.0}]
    set result {}
    dict for {layer rects} [dict get $flat rects] {
        set extent {}
        foreach k {0 1 2 3} f {min min max max} {
            set edge [tcl::mathfunc::$f {*}[lmap r $rects {lindex $r $k}]]
            lappend extent [expr {$edge / 1000.0}]
        }
        dict set result $layer $extent
    }
    if {[dict exists $flat props FIXED_BBOX]} {
        set bbox [dict get $flat props FIXED_BBOX]
        if {[llength $bbox] != 4 || ![checklayout::ints $bbox]} {
            error "hand placement: unreadable FIXED_BBOX '$bbox' in $path"
        }
        dict set result bbox [lmap v $bbox {expr {$v * $um}}]
    }
    return $result
}

# How far a layer's extent lies inside each edge of an outline (negative
# when it reaches past the edge): {top t bottom b left l right r}.
proc hand_place::margins {extent outline} {
    lassign $extent x1 y1 x2 y2
    lassign $outline ox1 oy1 ox2 oy2
    return [dict create \
        top    [expr {$oy2 - $y2}] \
        bottom [expr {$y1 - $oy1}] \
        left   [expr {$x1 - $ox1}] \
        right  [expr {$ox2 - $x2}]]
}

# The side of a kit cell that faces the library cell's side. A kit cell
# in a row above or below meets in either orientation, so its worse edge of
# top and bottom faces the library cell.
proc hand_place::facing {side} {
    return [dict get {top {top bottom} bottom {top bottom} left right right left} $side]
}

# Least gap on one side: the library cell's HV n-well must keep 2.0 um from
# the kit's LV n-well, and its metal 0.14 um from the kit's met1. lib and kit
# are dicts of margins per layer (nwell, metal1, pwell) as margins returns
# them; a layer that a cell does not have is left out. The placement run
# isolates the library cell's outline as a substrate of its own, so a kit
# p-well that reaches past the kit's edge into that outline joins the cell's
# substrate net there: the gap is at least that reach.
proc hand_place::gap {side lib kit} {
    variable hv_lv_space
    variable m1_space
    set terms {0.0}
    if {[dict exists $kit pwell]} {
        foreach edge [facing $side] {
            lappend terms [expr {-[dict get $kit pwell $edge]}]
        }
    }
    foreach {layer space} [list nwell $hv_lv_space metal1 $m1_space] {
        if {![dict exists $lib $layer] || ![dict exists $kit $layer]} {
            continue
        }
        set reach 0.0
        foreach edge [facing $side] {
            set reach [expr {max($reach, -[dict get $kit $layer $edge])}]
        }
        lappend terms [expr {$space - [dict get $lib $layer $side] + $reach}]
    }
    return [tcl::mathfunc::max {*}$terms]
}

# Margins of the layers of a .mag file against an outline (its own
# FIXED_BBOX when outline is empty).
proc hand_place::layer_margins {path {outline {}}} {
    set ext [read_mag $path {nwell metal1 pwell}]
    if {$outline eq ""} {
        if {![dict exists $ext bbox]} {
            error "hand placement: $path has no FIXED_BBOX"
        }
        set outline [dict get $ext bbox]
    }
    set result {}
    foreach layer {nwell metal1 pwell} {
        if {[dict exists $ext $layer]} {
            dict set result $layer [margins [dict get $ext $layer] $outline]
        }
    }
    return $result
}
