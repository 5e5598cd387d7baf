# ==============================================================================
# placement.tcl : least gap to kit cells from n-well and metal
# ==============================================================================

namespace eval hand_place {
    # HV n-well to LV n-well (nwell.8) and met1 spacing (met1.2), in um
    variable hv_lv_space 2.0
    variable m1_space    0.14
}

# Extents of a layer's rectangles in a .mag file, in um, and the
# FIXED_BBOX if the file has one: {layer {x1 y1 x2 y2} ... bbox {...}}.
proc hand_place::read_mag {path layers} {
    if {![file exists $path]} {
        error "hand placement: no layout $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {![regexp {(?n)^magscale\s+(\d+)\s+(\d+)$} $text -> a b]} {
        error "hand placement: no magscale in $path"
    }
    # sky130A: one lambda is 0.01 um, and magscale a b makes a unit a/b lambda
    set unit [expr {0.01 * $a / double($b)}]
    set result {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in $layers && [string match "rect *" $line]} {
            set nums [lrange $line 1 4]
            if {[llength $line] != 5 || ![string is list $nums] ||
                [llength [lsearch -all -not -regexp $nums {^-?\d+$}]]} {
                error "hand placement: unparsed line '$line' in $path"
            }
            lassign [lmap v $nums {expr {$v * $unit}}] x1 y1 x2 y2
            if {[dict exists $result $layer]} {
                lassign [dict get $result $layer] p q r s
                set x1 [expr {min($x1, $p)}]; set y1 [expr {min($y1, $q)}]
                set x2 [expr {max($x2, $r)}]; set y2 [expr {max($y2, $s)}]
            }
            dict set result $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> p q r s]} {
            dict set result bbox [lmap v [list $p $q $r $s] {expr {$v * $unit}}]
        }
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
# are dicts of margins per layer (nwell, metal1) as margins returns them; a
# layer that a cell does not have is left out.
proc hand_place::gap {side lib kit} {
    variable hv_lv_space
    variable m1_space
    set terms {0.0}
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
    set ext [read_mag $path {nwell metal1}]
    if {$outline eq ""} {
        if {![dict exists $ext bbox]} {
            error "hand placement: $path has no FIXED_BBOX"
        }
        set outline [dict get $ext bbox]
    }
    set result {}
    foreach layer {nwell metal1} {
        if {[dict exists $ext $layer]} {
            dict set result $layer [margins [dict get $ext $layer] $outline]
        }
    }
    return $result
}
