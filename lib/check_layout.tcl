# ==============================================================================
# check_layout.tcl : rings, straps, pins, grid, dummies, wiring, keep-out
# ==============================================================================

# Every length here is an integer in nanometres. Label centres are kept doubled
# (x1 + x2) so that a centre on a half nanometre stays an integer.

source [file join [file dirname [file normalize [info script]]] tech.tcl]

namespace eval checklayout {
    variable keepout_nm 1000

    # device and ring types
    variable nmos_types  {mvnmos mvnnmos nmos nnmos nmoslvt}
    variable pmos_types  {mvpmos pmos pmoslvt pmosmvt pmoshvt}
    variable mv_types    {mvnmos mvpmos mvnnmos mvndiff mvpdiff mvndiffc mvpdiffc}
    variable pring_types {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
    variable nring_types {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}

    # layers that carry li1, met1, met3 and met4 in a .mag file
    variable li_types    {locali viali polycont ndiffc pdiffc mvndiffc mvpdiffc
                          psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}
    variable met1_types  {metal1 rmetal1 viali via1}
    variable met3_types  {metal3 rmetal3 via2 via3}
    variable met4_types  {metal4 rmetal4 via3 via4}
    variable pin_layers  {metal1 met1 m1 metal2 met2 m2}

    variable rails       {VSS VDDA}

    # Every point of a ring's side that faces its rail lies within this
    # distance, along the side, of a strap to the rail.
    variable strap_reach_nm 2000

    # met3 and met4 area of each phase connection against the middle value.
    # The via pads overlap the jogs and runs differently from wire to wire,
    # so clean connections differ by up to 0.07 um2; the limit is 0.5 um of
    # a 0.3 um wide wire.
    variable phase_tolerance_nm2 150000
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

# micrometres to integer nanometres
proc checklayout::nm {um} {
    if {![string is double -strict $um]} {
        error "not a number: '$um'"
    }
    return [expr {int(round($um * 1000.0))}]
}

# nanometres to a printed micrometre value
proc checklayout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Doubled coordinate twice on a track offset + k * pitch.
proc checklayout::on_track {twice offset pitch} {
    if {$pitch <= 0} {
        error "track pitch must be positive, got $pitch"
    }
    return [expr {($twice - 2 * $offset) % (2 * $pitch) == 0}]
}

proc checklayout::is_multiple {length step} {
    if {$step <= 0} {
        error "grid step must be positive, got $step"
    }
    return [expr {$length > 0 && $length % $step == 0}]
}

# Keep-out breaches of one rectangle: a list of {side distance}.
proc checklayout::keepout_breaches {rect boundary margin} {
    lassign $rect x1 y1 x2 y2
    lassign $boundary bx1 by1 bx2 by2
    set result {}
    foreach {side distance} [list \
            left   [expr {$x1 - $bx1}] \
            bottom [expr {$y1 - $by1}] \
            right  [expr {$bx2 - $x2}] \
            top    [expr {$by2 - $y2}]] {
        if {$distance < $margin} {
            lappend result [list $side $distance]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Flood fill on a compressed grid
# ------------------------------------------------------------------------------

# Grid of the region reachable from outside the frame with the wall rectangles
# as obstacles. Only the unique wall and probe edges become grid lines, so the
# grid stays small. Returns a dict for checklayout::reached.
proc checklayout::outside_region {walls frame {probes {}}} {
    lassign $frame fx1 fy1 fx2 fy2
    set xs [list [expr {$fx1 - 1}] [expr {$fx2 + 1}]]
    set ys [list [expr {$fy1 - 1}] [expr {$fy2 + 1}]]
    foreach rect [concat $walls $probes] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set i 0
    foreach x $xs { dict set xindex $x $i; incr i }
    set yindex [dict create]
    set j 0
    foreach y $ys { dict set yindex $y $j; incr j }

    # 0 free, 1 wall, 2 reached
    set state [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        set i1 [dict get $xindex $x1]
        set i2 [dict get $xindex $x2]
        set j1 [dict get $yindex $y1]
        set j2 [dict get $yindex $y2]
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                lset state [expr {$j * $nx + $i}] 1
            }
        }
    }

    # fill from the border cells
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue $i [expr {($ny - 1) * $nx + $i}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue [expr {$j * $nx}] [expr {$j * $nx + $nx - 1}]
    }
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            if {[lindex $state $cell] != 0} {
                continue
            }
            lset state $cell 2
            set i [expr {$cell % $nx}]
            set j [expr {$cell / $nx}]
            if {$i > 0}              { lappend next [expr {$cell - 1}] }
            if {$i < $nx - 1}        { lappend next [expr {$cell + 1}] }
            if {$j > 0}              { lappend next [expr {$cell - $nx}] }
            if {$j < $ny - 1}        { lappend next [expr {$cell + $nx}] }
        }
        set queue $next
    }
    return [dict create xs $xs ys $ys nx $nx state $state]
}

# 1 when any part of rect is reached from outside
proc checklayout::reached {region rect} {
    lassign $rect x1 y1 x2 y2
    set xs [dict get $region xs]
    set ys [dict get $region ys]
    set nx [dict get $region nx]
    set state [dict get $region state]
    set i1 [lsearch -sorted -integer -exact $xs $x1]
    set i2 [lsearch -sorted -integer -exact $xs $x2]
    set j1 [lsearch -sorted -integer -exact $ys $y1]
    set j2 [lsearch -sorted -integer -exact $ys $y2]
    if {$i1 < 0 || $i2 < 0 || $j1 < 0 || $j2 < 0} {
        error "rectangle $rect was not a probe of this grid"
    }
    for {set j $j1} {$j < $j2} {incr j} {
        for {set i $i1} {$i < $i2} {incr i} {
            if {[lindex $state [expr {$j * $nx + $i}]] == 2} {
                return 1
            }
        }
    }
    return 0
}

# 1 when rect is enclosed by a closed loop of wall rectangles
proc checklayout::enclosed {walls rect} {
    set frame [bbox [concat $walls [list $rect]]]
    set region [outside_region $walls $frame [list $rect]]
    return [expr {![reached $region $rect]}]
}

proc checklayout::bbox {rects} {
    if {![llength $rects]} {
        error "bounding box of no rectangles"
    }
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $bx1} { set bx1 $x1 }
        if {$y1 < $by1} { set by1 $y1 }
        if {$x2 > $bx2} { set bx2 $x2 }
        if {$y2 > $by2} { set by2 $y2 }
    }
    return [list $bx1 $by1 $bx2 $by2]
}

proc checklayout::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Rectangles merged into groups that overlap or touch, as a list of
# {bbox rects}. With edge_only, a touch must share an edge of some length.
proc checklayout::clusters {rects {edge_only 1}} {
    set count [llength $rects]
    set parent {}
    for {set k 0} {$k < $count} {incr k} {
        lappend parent $k
    }

    # sweep along x, comparing each rectangle with those still open
    set order [lsort -integer -indices -index 0 $rects]
    set active {}
    foreach k $order {
        set rect [lindex $rects $k]
        set x1 [lindex $rect 0]
        set still {}
        foreach other $active {
            if {[lindex $rects $other 2] < $x1} {
                continue
            }
            lappend still $other
            set near [expr {$edge_only ? [touch_edge $rect [lindex $rects $other]]
                                       : [touch $rect [lindex $rects $other]]}]
            if {$near} {
                set a [root_of $parent $k]
                set b [root_of $parent $other]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
        lappend still $k
        set active $still
    }

    set members [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend members [root_of $parent $k] [lindex $rects $k]
    }
    set result {}
    dict for {root group} $members {
        lappend result [list [bbox $group] $group]
    }
    return $result
}

proc checklayout::root_of {parent k} {
    while {[lindex $parent $k] != $k} {
        set k [lindex $parent $k]
    }
    return $k
}

proc checklayout::inside {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer a b c d
    return [expr {$x1 >= $a && $y1 >= $b && $x2 <= $c && $y2 <= $d}]
}

# Device clusters that no single closed wall component encloses. A set of
# disjoint walls separates a device from the outside only if one of its
# connected components does, so each component is filled on its own grid.
proc checklayout::not_enclosed {devices walls} {
    set pending $devices
    foreach component [clusters $walls 0] {
        lassign $component frame members
        set probes {}
        foreach device $pending {
            if {[inside [lindex $device 0] $frame]} {
                lappend probes {*}[lindex $device 1]
            }
        }
        if {![llength $probes]} {
            continue
        }
        set region [outside_region $members $frame $probes]
        set left {}
        foreach device $pending {
            set open 1
            if {[inside [lindex $device 0] $frame]} {
                set open 0
                foreach rect [lindex $device 1] {
                    if {[reached $region $rect]} {
                        set open 1
                        break
                    }
                }
            }
            if {$open} {
                lappend left $device
            }
        }
        set pending $left
    }
    return $pending
}

# touching along an edge of non-zero length, or overlapping
proc checklayout::touch_edge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------

# Devices are {name x1 y1 x2 y2 dummy}. Rows gather devices whose vertical
# extents overlap. Returns one problem for each row end that is not a dummy:
# {row_index side name x y}.
proc checklayout::group_ends {devices} {
    set sorted [lsort -integer -index 2 $devices]
    set rows {}
    set row {}
    set top {}
    foreach device $sorted {
        lassign $device name x1 y1 x2 y2 dummy
        if {[llength $row] && $y1 >= $top} {
            lappend rows $row
            set row {}
            set top {}
        }
        lappend row $device
        if {$top eq "" || $y2 > $top} {
            set top $y2
        }
    }
    if {[llength $row]} {
        lappend rows $row
    }
    set problems {}
    set index 0
    foreach row $rows {
        set byx [lsort -integer -index 1 $row]
        set first [lindex $byx 0]
        set last [lindex [lsort -integer -index 3 $row] end]
        foreach side {left right} device [list $first $last] {
            lassign $device name x1 y1 x2 y2 dummy
            if {!$dummy} {
                lappend problems [list $index $side $name $x1 $y1]
            }
        }
        incr index
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Technology LEF
# ------------------------------------------------------------------------------

# Site and met1/met2 tracks of the technology LEF in nanometres, read
# through lib/tech.tcl.
proc checklayout::read_tlef {path {site unithd}} {
    set lef [tech::read_lef $path $site]
    set result [dict create \
        site_w [nm [dict get $lef site width]] \
        row_h  [nm [dict get $lef site height]]]
    foreach layer {met1 met2} {
        set entry [dict get $lef layers $layer]
        dict set result $layer direction [dict get $entry direction]
        dict set result $layer pitch     [nm [dict get $entry pitch]]
        dict set result $layer offset    [nm [dict get $entry offset]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Magic cell files
# ------------------------------------------------------------------------------

# Strict reader of a .mag file. Every line must be of a known form, or the
# file is refused. Returns a dict with tech, scale (the magscale pair, file
# units per lambda), paint {layer rects}, labels {text layer rect port}, uses,
# instances {master id path transform array} and properties. Rects stay in
# file units.
proc checklayout::read_mag {path} {
    if {![file exists $path]} {
        error "layout file missing: $path"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "layout file not readable: $path"
    }
    set fd [open $path rb]
    set text [read $fd]
    close $fd
    if {[string first \x00 $text] >= 0} {
        error "layout file $path is binary"
    }
    set lines [split [string trimright [encoding convertfrom utf-8 $text] \n] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "layout file $path: first line is not 'magic'"
    }
    set tech ""
    set scale {1 1}
    set section ""
    set paint [dict create]
    set labels {}
    set uses {}
    set instances {}
    set props [dict create]
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "layout file $path line $number: text after '<< end >>'"
        }
        set bad "layout file $path line $number: cannot read '$line'"
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        if {[catch {lrange $line 0 end} words]} {
            error $bad
        }
        set key [lindex $words 0]
        set ok 1
        switch -- $key {
            tech {
                set ok [expr {[llength $words] == 2 && $section eq ""}]
                set tech [lindex $words 1]
            }
            magscale {
                set ok [expr {[llength $words] == 3 && [ints [lrange $words 1 2]]
                              && [lindex $words 1] > 0 && [lindex $words 2] > 0}]
                set scale [lrange $words 1 2]
            }
            timestamp {
                set ok [expr {[llength $words] == 2 && [ints [lrange $words 1 1]]}]
            }
            rect {
                set ok [expr {[llength $words] == 5 && [ints [lrange $words 1 4]]
                              && $section ni {"" labels properties end}}]
                if {$ok && $section ne "checkpaint"} {
                    dict lappend paint $section [lrange $words 1 4]
                }
            }
            use {
                set ok [expr {[llength $words] in {3 4}}]
                lappend uses [lindex $words 1]
                lappend instances [list [lindex $words 1] [lindex $words 2] \
                    [lindex $words 3] {} {}]
            }
            transform {
                set ok [expr {[llength $words] == 7 && [ints [lrange $words 1 6]]}]
                if {$ok && [llength $instances]} {
                    lset instances end 3 [lrange $words 1 6]
                }
            }
            box {
                set ok [expr {[llength $words] == 5 && [ints [lrange $words 1 4]]}]
            }
            array {
                set ok [expr {[llength $words] == 7 && [ints [lrange $words 1 6]]}]
                if {$ok && [llength $instances]} {
                    lset instances end 4 [lrange $words 1 6]
                }
            }
            parameters {
                set ok [expr {[llength $words] >= 2}]
            }
            rlabel - label {
                # rlabel may carry the sticky flag s, as flabel does
                set at 2
                if {$key eq "rlabel" && [lindex $words 2] eq "s"} {
                    set at 3
                }
                set ok [expr {[llength $words] >= $at + 5
                              && [ints [lrange $words $at [expr {$at + 4}]]]}]
                if {$ok} {
                    lappend labels [list [lrange $words $at+5 end] [lindex $words 1] \
                        [lrange $words $at [expr {$at + 3}]] 0]
                }
            }
            flabel {
                set at 2
                if {[lindex $words 2] eq "s"} {
                    set at 3
                }
                set rect [lrange $words $at [expr {$at + 3}]]
                set ok [expr {[llength $words] >= $at + 11
                              && [ints [concat $rect [lindex $words $at+4]]]}]
                if {$ok} {
                    lappend labels [list [lrange $words $at+10 end] \
                        [lindex $words 1] $rect 0]
                }
            }
            port {
                set ok [expr {[llength $words] >= 3 && [llength $labels]
                              && [ints [lrange $words 1 1]]}]
                if {$ok} {
                    lset labels end 3 [lindex $words 1]
                }
            }
            string {
                set ok [expr {[llength $words] >= 2 && $section eq "properties"}]
                if {$ok} {
                    dict set props [lindex $words 1] [lrange $words 2 end]
                }
            }
            default {
                set ok 0
            }
        }
        if {!$ok} {
            error $bad
        }
    }
    if {!$ended} {
        error "layout file $path has no '<< end >>' line (truncated)"
    }
    if {$tech eq ""} {
        error "layout file $path names no technology"
    }

    # label texts are joined back into one string
    set named {}
    foreach label $labels {
        lassign $label words layer rect port
        if {![llength $words]} {
            error "layout file $path has a label without text"
        }
        lappend named [list [join $words " "] $layer $rect $port]
    }
    return [dict create tech $tech scale $scale paint $paint labels $named \
        uses $uses instances $instances props $props]
}

proc checklayout::ints {values} {
    foreach value $values {
        if {![string is entier -strict $value]} {
            return 0
        }
    }
    return 1
}

# Converts the rects and labels of a read_mag dict to nanometres, with
# lambda_nm nanometres per lambda.
proc checklayout::mag_nm {mag lambda_nm} {
    lassign [dict get $mag scale] num den
    set factor [expr {$lambda_nm * $num}]
    if {$factor % $den != 0} {
        error "file unit is not a whole number of nanometres ($lambda_nm * $num / $den)"
    }
    set factor [expr {$factor / $den}]
    set paint [dict create]
    dict for {layer rects} [dict get $mag paint] {
        set scaled {}
        foreach rect $rects {
            set one {}
            foreach value $rect {
                lappend one [expr {$value * $factor}]
            }
            lappend scaled $one
        }
        dict set paint $layer $scaled
    }
    set labels {}
    foreach label [dict get $mag labels] {
        lassign $label text layer rect port
        set one {}
        foreach value $rect {
            lappend one [expr {$value * $factor}]
        }
        lappend labels [list $text $layer $one $port]
    }
    dict set mag paint $paint
    dict set mag labels $labels
    dict set mag unit_nm $factor
    return $mag
}

proc checklayout::rects_of {mag layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $mag paint $layer]} {
            set result [concat $result [dict get $mag paint $layer]]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Extraction output
# ------------------------------------------------------------------------------

# Reads the devices of a flat .ext file: a list of {model x y gate} with x, y
# in extraction units, and the equivalent names of each node.
proc checklayout::read_ext {path} {
    if {![file readable $path]} {
        error "extraction file not written: $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set known {timestamp version tech style scale resistclasses parameters
               port node substrate attr cap equiv merge killnode subcap
               distance use}
    set devices {}
    set parent [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {lrange $line 0 end} words]} {
            error "$path line $number: cannot read '$line'"
        }
        set key [lindex $words 0]
        if {$key eq "use"} {
            error "$path: extraction is not flat (use line)"
        }
        if {$key eq "equiv"} {
            if {[llength $words] != 3} {
                error "$path line $number: cannot read '$line'"
            }
            union parent [lindex $words 1] [lindex $words 2]
            continue
        }
        if {$key eq "fet"} {
            error "$path line $number: old-style fet line not handled"
        }
        if {$key eq "device"} {
            # device class model x1 y1 x2 y2 params... "sub" "gate" ...
            set coords [lrange $words 3 6]
            if {[llength $words] < 10 || ![ints $coords]} {
                error "$path line $number: cannot read '$line'"
            }
            set rest [lrange $words 7 end]
            while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
                set rest [lrange $rest 1 end]
            }
            if {[llength $rest] < 2} {
                error "$path line $number: no gate terminal in '$line'"
            }
            lappend devices [list [lindex $words 2] [lindex $coords 0] \
                [lindex $coords 1] [lindex $rest 1]]
            continue
        }
        if {$key ni $known} {
            error "$path line $number: unknown line '$line'"
        }
    }
    return [dict create devices $devices parent $parent]
}

# union-find on node names kept in a dict variable
proc checklayout::find {parentVar name} {
    upvar 1 $parentVar parent
    while {[dict exists $parent $name] && [dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

proc checklayout::union {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra ne $rb} {
        dict set parent $ra $rb
        dict set parent $rb $rb
    }
}

proc checklayout::same_node {ext a b} {
    set parent [dict get $ext parent]
    return [expr {[find parent $a] eq [find parent $b]}]
}

# ------------------------------------------------------------------------------
# Checks on geometry in nanometres
# ------------------------------------------------------------------------------

# (a) devices of one type inside a closed ring of the rail's taps
proc checklayout::check_rings {kind devices rail_taps all_taps rail ring} {
    set problems {}
    set clusters [clusters $devices]
    set open [not_enclosed $clusters $rail_taps]
    set open_any [not_enclosed $open $all_taps]
    foreach cluster $open {
        lassign [lindex $cluster 0] x1 y1
        set where "([um $x1],[um $y1])"
        if {$cluster ni $open_any} {
            lappend problems "ring: $kind device at $where is inside a $ring ring\
                that is not tied to $rail"
        } else {
            lappend problems "ring: $kind device at $where not inside a closed\
                $ring ring tied to $rail"
        }
    }
    return $problems
}

# (b) pins on their routing tracks; rails also span the cell width and
# reach the bottom or top edge, or lie on a long bar of their own ring over
# the ring's whole length (a ring block's VSS rail on its p+ bar). bars is a
# dict rail -> the ring tap rectangles on the rail's net.
proc checklayout::check_pins {labels tech boundary met1_rects {bars {}}} {
    variable pin_layers
    variable rails
    set problems {}
    lassign $boundary bx1 by1 bx2 by2
    set pins 0
    foreach label $labels {
        lassign $label text layer rect port
        if {!$port} {
            continue
        }
        incr pins
        lassign $rect x1 y1 x2 y2
        set cx2 [expr {$x1 + $x2 - 2 * $bx1}]
        set cy2 [expr {$y1 + $y2 - 2 * $by1}]
        set where "([um [expr {($x1 + $x2) / 2.0}]],[um [expr {($y1 + $y2) / 2.0}]])"
        if {$layer ni $pin_layers} {
            lappend problems "pin: $text is on $layer, not on met1 or met2"
            continue
        }
        set metal [expr {$layer in {metal1 met1 m1} ? "met1" : "met2"}]
        set track [dict get $tech $metal]
        if {[dict get $track direction] eq "horizontal"} {
            set axis y
            set twice $cy2
        } else {
            set axis x
            set twice $cx2
        }
        set ok [on_track $twice [dict get $track offset] [dict get $track pitch]]
        if {$text in $rails} {
            set run [rail_run $rect $met1_rects]
            if {![llength $run]} {
                lappend problems "pin: rail $text at $where has no met1 under its label"
                continue
            }
            lassign $run a b
            if {!$ok && ($a + $b == 2 * $by1 || $a + $b == 2 * $by2)} {
                set ok 1
            }
            if {$a > $by1 && $b < $by2} {
                set taps [expr {[dict exists $bars $text] ? [dict get $bars $text] : {}}]
                if {![on_ring_bar $rect $taps $met1_rects]} {
                    lappend problems "pin: rail $text at $where does not reach the\
                        bottom or top cell edge, nor lie on a bar of its ring"
                }
            }
            if {![spans_width $rect $boundary $met1_rects]} {
                lappend problems "pin: rail $text at $where does not span the\
                    cell width on met1"
            }
        }
        if {!$ok} {
            lappend problems "pin: $text at $where is off the $metal track grid\
                (centre $axis not offset + k * pitch)"
        }
    }
    if {!$pins} {
        lappend problems "pin: the cell has no pins"
    }
    foreach rail $rails {
        set found 0
        foreach label $labels {
            if {[lindex $label 0] eq $rail && [lindex $label 3]} {
                set found 1
            }
        }
        if {!$found} {
            lappend problems "pin: no $rail rail pin"
        }
    }
    return $problems
}

# 1 when the met1 along the centre line of a rail label runs over one tap
# bar from the left to the right end of the ring that the bar belongs to.
proc checklayout::on_ring_bar {rect taps met1_rects} {
    # Garbled coordinates are refused here, because Tcl compares them as
    # strings and may pass a bar.
    foreach one [concat [list $rect] $taps $met1_rects] {
        if {[llength $one] != 4 || ![ints $one]} {
            error "ring bar check: garbled rectangle '$one'"
        }
    }
    lassign $rect x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set x [expr {($x1 + $x2) / 2}]
    set bar [span_at [cover $taps x $y] $x]
    if {![llength $bar]} {
        return 0
    }
    lassign $bar a b
    set metal [span_at [cover $met1_rects x $y] $x]
    if {![llength $metal] || [lindex $metal 0] > $a || [lindex $metal 1] < $b} {
        return 0
    }
    # the ring whose own taps hold the point, not one that only encloses it
    foreach cluster [clusters $taps 0] {
        lassign [lindex $cluster 0] rx1 ry1 rx2 ry2
        foreach tap [lindex $cluster 1] {
            lassign $tap tx1 ty1 tx2 ty2
            if {$tx1 <= $x && $x <= $tx2 && $ty1 <= $y && $y <= $ty2} {
                return [expr {$a <= $rx1 && $b >= $rx2}]
            }
        }
    }
    return 0
}

# Intervals covered by met1 along one line, merged.
proc checklayout::cover {rects axis at} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$axis eq "x" && $y1 <= $at && $at <= $y2} {
            lappend spans [list $x1 $x2]
        } elseif {$axis eq "y" && $x1 <= $at && $at <= $x2} {
            lappend spans [list $y1 $y2]
        }
    }
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            if {$b > [lindex $merged end 1]} {
                lset merged end 1 $b
            }
        } else {
            lappend merged $span
        }
    }
    return $merged
}

# The met1 under a rail label covers the line at the label centre from the
# left to the right cell edge.
proc checklayout::spans_width {rect boundary met1_rects} {
    lassign $rect x1 y1 x2 y2
    lassign $boundary bx1 by1 bx2 by2
    set y [expr {($y1 + $y2) / 2}]
    foreach span [cover $met1_rects x $y] {
        lassign $span a b
        if {$a <= $bx1 && $b >= $bx2} {
            return 1
        }
    }
    return 0
}

# Vertical extent of the met1 through the centre of a rail label, or an
# empty list when no met1 is there.
proc checklayout::rail_run {rect met1_rects} {
    lassign $rect x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y2twice [expr {$y1 + $y2}]
    foreach span [cover $met1_rects y $x] {
        lassign $span a b
        if {2 * $a <= $y2twice && $y2twice <= 2 * $b} {
            return $span
        }
    }
    return {}
}

# (c) cell size on the row and site grid
proc checklayout::check_size {boundary tech} {
    lassign $boundary x1 y1 x2 y2
    set problems {}
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set site [dict get $tech site_w]
    set row [dict get $tech row_h]
    if {![is_multiple $height $row]} {
        lappend problems "grid: height [um $height] um is not a whole multiple of\
            the row height [um $row] um"
    }
    if {![is_multiple $width $site]} {
        lappend problems "grid: width [um $width] um is not a whole multiple of\
            the site width [um $site] um"
    }
    return $problems
}

# (c2) the outline fits the layout at an edge that no rail marks (a ring
# block's bottom edge, whose VSS rail lies on its p+ bar): the nearest n-well
# or HVI lies less than one site (left, right) or one row (bottom, top)
# beyond the keep-out, so that an outline grown by a whole step is caught.
proc checklayout::check_outline {boundary wells tech margin sides} {
    lassign $boundary bx1 by1 bx2 by2
    if {![llength $wells]} {
        return {}
    }
    lassign [bbox $wells] wx1 wy1 wx2 wy2
    set site [dict get $tech site_w]
    set row [dict get $tech row_h]
    set problems {}
    foreach side {left bottom right top} \
            gap [list [expr {$wx1 - $bx1}] [expr {$wy1 - $by1}] \
                      [expr {$bx2 - $wx2}] [expr {$by2 - $wy2}]] \
            step [list $site $row $site $row] {
        if {$side in $sides && $gap >= $margin + $step} {
            lappend problems "outline: the nearest n-well or HVI is [um $gap] um\
                from the $side edge, a whole [expr {$step == $row ? "row" : "site"}]\
                or more beyond the [um $margin] um keep-out"
        }
    }
    return $problems
}

# Bottom and top edges that the met1 of no rail label reaches.
proc checklayout::unmarked_edges {labels boundary met1_rects} {
    variable rails
    foreach one [concat [list $boundary] $met1_rects] {
        if {[llength $one] != 4 || ![ints $one]} {
            error "outline check: garbled rectangle '$one'"
        }
    }
    lassign $boundary bx1 by1 bx2 by2
    set bottom 1
    set top 1
    foreach label $labels {
        lassign $label text layer rect port
        if {!$port || $text ni $rails} {
            continue
        }
        set run [rail_run $rect $met1_rects]
        if {[llength $run]} {
            lassign $run a b
            if {$a <= $by1} { set bottom 0 }
            if {$b >= $by2} { set top 0 }
        }
    }
    set result {}
    if {$bottom} { lappend result bottom }
    if {$top}    { lappend result top }
    return $result
}

# (d) dummies at both ends of every row of every matched group. Devices are
# {kind rect} and gates a list of {x y gate} points in nanometres.
proc checklayout::check_groups {labels devices gates ext} {
    set problems {}
    foreach label $labels {
        lassign $label text layer rect
        if {![regexp {^group:(.+)$} $text -> group]} {
            continue
        }
        if {$layer ne "comment"} {
            lappend problems "dummy: group $group label is on $layer, not on comment"
            continue
        }
        lassign $rect gx1 gy1 gx2 gy2
        set members {}
        foreach device $devices {
            lassign $device kind drect
            lassign $drect x1 y1 x2 y2
            if {$x1 >= $gx1 && $x2 <= $gx2 && $y1 >= $gy1 && $y2 <= $gy2} {
                lappend members $device
            }
        }
        if {![llength $members]} {
            lappend problems "dummy: group $group covers no device"
            continue
        }
        set rows {}
        set index 0
        foreach device $members {
            lassign $device kind drect
            set rail [expr {$kind eq "NMOS" ? "VSS" : "VDDA"}]
            set gate [gate_at $gates $drect]
            if {$gate eq ""} {
                lappend problems "dummy: group $group device at\
                    ([um [lindex $drect 0]],[um [lindex $drect 1]]) has no\
                    extracted gate"
                set dummy 0
            } else {
                set dummy [same_node $ext $gate $rail]
            }
            lappend rows [concat [list $kind$index] $drect $dummy]
            incr index
        }
        foreach problem [group_ends $rows] {
            lassign $problem row side name x y
            lappend problems "dummy: group $group lacks a dummy at the $side end\
                of row [expr {$row + 1}] (device at ([um $x],[um $y]) has its\
                gate off its rail)"
        }
    }
    return $problems
}

proc checklayout::gate_at {gates rect} {
    lassign $rect x1 y1 x2 y2
    foreach point $gates {
        lassign $point x y gate
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            return $gate
        }
    }
    return ""
}

# (e) n-well and HVI inside the keep-out
proc checklayout::check_keepout {layer rects boundary margin} {
    set problems {}
    foreach rect $rects {
        foreach breach [keepout_breaches $rect $boundary $margin] {
            lassign $breach side distance
            lappend problems "keepout: $layer at ([um [lindex $rect 0]],[um\
                [lindex $rect 1]])-([um [lindex $rect 2]],[um [lindex $rect 3]])\
                is [um $distance] um from the $side edge, under [um $margin] um"
        }
    }
    return $problems
}

# (f) ring sides strapped to their rail

# The merged span of spans that holds value, or an empty list.
proc checklayout::span_at {spans value} {
    foreach span $spans {
        lassign $span a b
        if {$a <= $value && $value <= $b} {
            return $span
        }
    }
    return {}
}

# x of every strap that joins a ring to the rail below or above it: a
# contact of the rail's net whose met1 column reaches the rail and whose li1
# column reaches the ring's outer edge on that side. The met1 and li1
# rectangles are those of the rail's net, contacts among them.
proc checklayout::ring_straps {ring side rail met1 li contacts} {
    lassign $ring rx1 ry1 rx2 ry2
    lassign $rail ax1 ay1 ax2 ay2
    switch -- $side {
        bottom  { set edge $ry1 }
        top     { set edge $ry2 }
        default { error "ring side '$side' is neither bottom nor top" }
    }
    set result {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        if {$x < $rx1 || $x > $rx2 || $x < $ax1 || $x > $ax2} {
            continue
        }
        set metal [span_at [cover $met1 y $x] $y]
        if {![llength $metal] || [lindex $metal 0] > $ay2 || [lindex $metal 1] < $ay1} {
            continue
        }
        set local [span_at [cover $li y $x] $y]
        if {![llength $local] || [lindex $local 0] > $edge || [lindex $local 1] < $edge} {
            continue
        }
        lappend result $x
    }
    return [lsort -integer -unique $result]
}

# Longest distance along the side lo..hi from a point to its nearest strap,
# as {distance where}.
proc checklayout::strap_reach {lo hi xs} {
    if {![llength $xs]} {
        return [list [expr {$hi - $lo}] "with no strap on that side"]
    }
    set xs [lsort -integer $xs]
    set worst [list [expr {[lindex $xs 0] - $lo}] "at its left end"]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set half [expr {($b - $a) / 2.0}]
        if {$half > [lindex $worst 0]} {
            set worst [list $half "between the straps at x [um $a] and [um $b] um"]
        }
    }
    if {$hi - [lindex $xs end] > [lindex $worst 0]} {
        set worst [list [expr {$hi - [lindex $xs end]}] "at its right end"]
    }
    return $worst
}

# Every ring of the rail's net, its side that faces the nearest rail pin
# strapped to that rail. rails are the rail pin rectangles, net the read
# dict of the rail's net.
proc checklayout::check_straps {ring rail ring_rects rails net limit} {
    variable met1_types
    variable li_types
    set problems {}
    set met1 [rects_of $net $met1_types]
    set li [rects_of $net $li_types]
    set contacts [rects_of $net viali]
    foreach cluster [clusters $ring_rects 0] {
        set box [lindex $cluster 0]
        lassign $box x1 y1 x2 y2
        set where "([um $x1],[um $y1])"
        set best {}
        foreach rect $rails {
            lassign $rect a b c d
            if {$d <= $y1} {
                set gap [expr {$y1 - $d}]
                set side bottom
            } elseif {$b >= $y2} {
                set gap [expr {$b - $y2}]
                set side top
            } else {
                # a rail that lies on the ring: the side nearer its centre
                set gap 0
                set side [expr {$b + $d < $y1 + $y2 ? "bottom" : "top"}]
            }
            if {$best eq "" || $gap < [lindex $best 0]} {
                set best [list $gap $side $rect]
            }
        }
        if {$best eq ""} {
            lappend problems "strap: $ring ring at $where has no $rail rail pin\
                below or above it"
            continue
        }
        lassign $best gap side rect
        set xs [ring_straps $box $side $rect $met1 $li $contacts]
        lassign [strap_reach $x1 $x2 $xs] reach spot
        if {$reach > $limit} {
            lappend problems "strap: $ring ring at $where has a point of its\
                $side side [um [expr {round($reach)}]] um from its nearest\
                strap to $rail ($spot), over the [um $limit] um limit"
        }
    }
    return $problems
}

# (g) tiled cells: the same rail straps over every instance of a subcell

# Global point {x y} into the coordinates of an instance with transform
# {a b c d e f} in nanometres (x' = a x + b y + c, y' = d x + e y + f).
proc checklayout::to_local {transform point} {
    lassign $transform a b c d e f
    lassign $point x y
    set u [expr {$x - $c}]
    set v [expr {$y - $f}]
    return [list [expr {$a * $u + $d * $v}] [expr {$b * $u + $e * $v}]]
}

# instances are {id master transform} with the transform in nanometres,
# footprints a dict master -> outline rect in the master's coordinates, and
# feet the via1 rectangles of the rail's net on its rail. Feet centres are
# compared doubled, so that half nanometres stay integers.
proc checklayout::check_tiled_straps {rail instances footprints feet} {
    set seen [dict create]
    foreach instance $instances {
        lassign $instance id master transform
        if {![dict exists $footprints $master]} {
            error "no outline of subcell $master"
        }
        lassign [dict get $footprints $master] fx1 fy1 fx2 fy2
        set local {}
        foreach foot $feet {
            lassign $foot x1 y1 x2 y2
            lassign [to_local [twice $transform] \
                [list [expr {$x1 + $x2}] [expr {$y1 + $y2}]]] u v
            if {$u >= 2 * $fx1 && $u <= 2 * $fx2 && $v >= 2 * $fy1 && $v <= 2 * $fy2} {
                lappend local [list $u $v]
            }
        }
        dict lappend seen $master [list $id [lsort -integer -index 0 $local]]
    }
    set problems {}
    dict for {master list} $seen {
        if {[llength $list] < 2} {
            continue
        }
        set count [dict create]
        foreach entry $list {
            dict incr count [lindex $entry 1]
        }
        set usual ""
        set most 0
        foreach entry $list {
            set feet [lindex $entry 1]
            if {[dict get $count $feet] > $most} {
                set usual $feet
                set most [dict get $count $feet]
            }
        }
        foreach entry $list {
            lassign $entry id feet
            if {$feet ne $usual} {
                lappend problems "strap: instance $id of $master has $rail rail\
                    straps at local x [feet_text $feet], $most of the\
                    [llength $list] instances at [feet_text $usual]"
            }
        }
    }
    return $problems
}

# transform for doubled coordinates
proc checklayout::twice {transform} {
    lassign $transform a b c d e f
    return [list $a $b [expr {2 * $c}] $d $e [expr {2 * $f}]]
}

# doubled feet centres as printed x values
proc checklayout::feet_text {feet} {
    if {![llength $feet]} {
        return "none"
    }
    set xs {}
    foreach foot $feet {
        lappend xs [um [expr {[lindex $foot 0] / 2.0}]]
    }
    return "[join $xs {, }] um"
}

# (h) phase connections of a ring: the same met3 and met4 on each

# Areas in nm2 of the met3 and met4 reached from each phase pin (P1, N1, ...)
# through its via2 and then through via3: a dict pin -> {met3 met4}. A pin
# with no met3 under its centre gets an empty entry.
proc checklayout::phase_wiring {labels mag} {
    variable met3_types
    variable met4_types
    set pins {}
    foreach label $labels {
        lassign $label text layer rect port
        if {$port && [regexp {^[PN][0-9]+$} $text]} {
            lappend pins [list $text $rect]
        }
    }
    if {![llength $pins]} {
        return [dict create]
    }

    # met3 and met4 groups, joined where a via3 sits in both
    set via3 [dict create]
    foreach rect [rects_of $mag via3] {
        dict set via3 $rect {}
    }
    set groups {}
    set owner [dict create]
    set parent {}
    set index 0
    foreach plane [list $met3_types $met4_types] {
        foreach cluster [clusters [rects_of $mag $plane]] {
            lappend groups [list $plane [lindex $cluster 1]]
            lappend parent $index
            foreach rect [lindex $cluster 1] {
                if {[dict exists $via3 $rect]} {
                    dict lappend owner $rect $index
                }
            }
            incr index
        }
    }
    dict for {rect members} $owner {
        foreach other [lrange $members 1 end] {
            set a [root_of $parent [lindex $members 0]]
            set b [root_of $parent $other]
            if {$a != $b} {
                lset parent $a $b
            }
        }
    }

    set result [dict create]
    foreach pin $pins {
        lassign $pin text rect
        lassign $rect x1 y1 x2 y2
        set start ""
        set k 0
        foreach group $groups {
            if {[lindex $group 0] eq $met3_types} {
                foreach r [lindex $group 1] {
                    lassign $r a b c d
                    if {2 * $a <= $x1 + $x2 && $x1 + $x2 <= 2 * $c &&
                        2 * $b <= $y1 + $y2 && $y1 + $y2 <= 2 * $d} {
                        set start $k
                    }
                }
            }
            incr k
        }
        if {$start eq ""} {
            dict set result $text {}
            continue
        }
        set root [root_of $parent $start]
        set areas {0 0}
        set k 0
        foreach group $groups {
            if {[root_of $parent $k] == $root} {
                set slot [expr {[lindex $group 0] eq $met3_types ? 0 : 1}]
                foreach r [lindex $group 1] {
                    lassign $r a b c d
                    lset areas $slot [expr {[lindex $areas $slot] + ($c - $a) * ($d - $b)}]
                }
            }
            incr k
        }
        dict set result $text $areas
    }
    return $result
}

# Each connection's met3 and met4 area against the middle value of all.
proc checklayout::check_phase_wiring {areas tolerance} {
    set problems {}
    set full {}
    dict for {pin pair} $areas {
        if {[llength $pair] != 2} {
            lappend problems "phase: pin $pin has no met3 under its centre"
        } else {
            lappend full $pin $pair
        }
    }
    if {[dict size $areas] && [dict size $full] < 3} {
        lappend problems "phase: [dict size $full] phase connections with met3,\
            too few to compare"
        return $problems
    }
    foreach layer {met3 met4} slot {0 1} {
        set values {}
        dict for {pin pair} $full {
            lappend values [lindex $pair $slot]
        }
        set values [lsort -integer $values]
        set middle [lindex $values [expr {[llength $values] / 2}]]
        dict for {pin pair} $full {
            set area [lindex $pair $slot]
            if {abs($area - $middle) > $tolerance} {
                lappend problems "phase: $pin carries [um2 $area] um2 of $layer,\
                    the phase connections' middle value is [um2 $middle] um2\
                    (more than [um2 $tolerance] um2 apart)"
            }
        }
    }
    return $problems
}

# square nanometres to a printed square micrometre value
proc checklayout::um2 {nm2} {
    return [format %.4f [expr {$nm2 / 1e6}]]
}

# (i) rail straps joined by a via3 to every shield they cross

# Common area of two rectangles, or an empty list when they share no area.
proc checklayout::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 < $x2 && $y1 < $y2} {
        return [list $x1 $y1 $x2 $y2]
    }
    return {}
}

# " over instance ID of MASTER" for the first instance whose outline holds
# the doubled point, else an empty string.
proc checklayout::instance_at {instances footprints point} {
    foreach instance $instances {
        lassign $instance id master transform
        if {![dict exists $footprints $master]} {
            error "no outline of subcell $master"
        }
        lassign [dict get $footprints $master] fx1 fy1 fx2 fy2
        lassign [to_local [twice $transform] $point] u v
        if {$u >= 2 * $fx1 && $u <= 2 * $fx2 && $v >= 2 * $fy1 && $v <= 2 * $fy2} {
            return " over instance $id of $master"
        }
    }
    return ""
}

# met4 rectangles of the read dict mag whose edge-joined group holds no
# via3 or via4, so that they connect to nothing
proc checklayout::floating_met4 {mag} {
    variable met4_types
    set vias [dict create]
    foreach rect [rects_of $mag {via3 via4}] {
        dict set vias $rect {}
    }
    set result {}
    foreach cluster [clusters [rects_of $mag $met4_types]] {
        set joined 0
        foreach rect [lindex $cluster 1] {
            if {[dict exists $vias $rect]} {
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend result {*}[lindex $cluster 1]
        }
    }
    return $result
}

# Every edge-joined area where the rail's met3 overlaps the rail's own met4,
# or met4 that floats, holds a via3. net is the read dict of the rail's net,
# floating the rectangles from floating_met4, instances and footprints as
# for check_tiled_straps. The met4 of other nets is left out, because met3
# crosses it without a via by design.
proc checklayout::check_shield_vias {rail net floating instances footprints} {
    variable met3_types
    variable met4_types
    set met3 [rects_of $net $met3_types]
    set vias [rects_of $net via3]
    set problems {}
    foreach kind {own floating} met4 [list [rects_of $net $met4_types] $floating] {
        set common {}
        foreach a $met3 {
            foreach b $met4 {
                set rect [overlap $a $b]
                if {[llength $rect]} {
                    lappend common $rect
                }
            }
        }
        set ordered [lsort -integer -index {0 1} [clusters $common]]
        foreach cluster [lsort -integer -index {0 0} $ordered] {
            lassign $cluster box members
            set joined 0
            foreach rect $members {
                foreach via $vias {
                    if {[llength [overlap $rect $via]]} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    break
                }
            }
            if {$joined} {
                continue
            }
            lassign $box x1 y1 x2 y2
            set where "([um [expr {($x1 + $x2) / 2.0}]],[um [expr {($y1 + $y2) / 2.0}]])"
            set over [instance_at $instances $footprints \
                [list [expr {$x1 + $x2}] [expr {$y1 + $y2}]]]
            set shield [expr {$kind eq "own" ? "$rail met4" : "floating met4"}]
            lappend problems "strap: $rail met3 at $where$over crosses a $shield\
                shield with no via3 in the overlap"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Run inside Magic
# ------------------------------------------------------------------------------

# Checks one cell and writes verdict.txt into rundir. Every error becomes a
# failure line, so a cell that cannot be checked fails.
proc checklayout::main {magpath rundir tlef} {
    set problems {}
    if {[catch {set problems [check_cell $magpath $rundir $tlef]} message]} {
        set problems [list "run: [lindex [split $message \n] 0]"]
    }
    set fd [open [file join $rundir verdict.txt] w]
    puts $fd "cell [file rootname [file tail $magpath]]"
    foreach problem $problems {
        puts $fd "fail [regsub -all {\s+} $problem " "]"
    }
    puts $fd "verdict [expr {[llength $problems] ? "fail" : "pass"}]"
    close $fd
}

proc checklayout::check_cell {magpath rundir tlef} {
    variable nmos_types
    variable pmos_types
    variable mv_types
    variable pring_types
    variable nring_types
    variable met1_types
    variable keepout_nm
    variable strap_reach_nm
    variable phase_tolerance_nm2

    set tech [read_tlef $tlef]
    set magpath [file normalize $magpath]
    set cell [file rootname [file tail $magpath]]

    # file and its subcells read strictly before Magic sees them
    set top [read_mag $magpath]
    if {[dict get $top tech] ne [tech name]} {
        error "layout file $magpath is for technology '[dict get $top tech]',\
            not '[tech name]'"
    }
    set subs [dict create]
    foreach use [lsort -unique [dict get $top uses]] {
        set sub [file join [file dirname $magpath] $use.mag]
        if {[file exists $sub]} {
            dict set subs $use [read_mag $sub]
        }
    }

    # units
    set nm_internal [expr {1000.0 * [cif scale out]}]
    if {abs($nm_internal - round($nm_internal)) > 1e-3} {
        error "internal unit is not a whole number of nanometres ($nm_internal)"
    }
    set nm_internal [expr {int(round($nm_internal))}]
    lassign [tech lambda] lnum lden
    set lambda_nm [expr {$nm_internal * $lden / $lnum}]
    set top [mag_nm $top $lambda_nm]

    load [file rootname $magpath]
    if {[cellname list self] ne $cell} {
        error "Magic did not load cell $cell"
    }
    select top cell
    set drawn {}
    foreach value [box values] {
        lappend drawn [expr {$value * $nm_internal}]
    }
    set boundary $drawn
    if {![catch {property FIXED_BBOX} fixed] && [llength $fixed] == 4} {
        set boundary {}
        foreach value $fixed {
            lappend boundary [expr {$value * $nm_internal}]
        }
        lassign $boundary fx1 fy1 fx2 fy2
        lassign $drawn dx1 dy1 dx2 dy2
        if {$fx1 < $dx1 || $fy1 < $dy1 || $fx2 > $dx2 || $fy2 > $dy2} {
            error "FIXED_BBOX [um $fx1] [um $fy1] [um $fx2] [um $fy2] reaches\
                beyond the drawn layout [um $dx1] [um $dy1] [um $dx2] [um $dy2]"
        }
    }

    # flat copy, saved and read back
    set flatname checklayout_flat
    flatten $flatname
    load $flatname
    save [file join $rundir $flatname]
    set flat [mag_nm [read_mag [file join $rundir $flatname.mag]] $lambda_nm]
    set paint_all {}
    dict for {layer rects} [dict get $flat paint] {
        set paint_all [concat $paint_all $rects]
    }
    if {![llength $paint_all]} {
        error "cell $cell has no paint"
    }

    # Magic's bounding box includes labels
    foreach label [dict get $flat labels] {
        lappend paint_all [lindex $label 2]
    }
    if {[bbox $paint_all] ne $drawn} {
        error "flat copy spans [bbox $paint_all] nm, Magic reports $drawn nm\
            (unit mismatch)"
    }

    # rail nets
    set nets [dict create]
    foreach rail {VSS VDDA} {
        load $flatname
        select clear
        set count 0
        foreach label [dict get $top labels] {
            lassign $label text layer rect port
            if {$text ne $rail || !$port} {
                continue
            }
            lassign $rect x1 y1
            box [um $x1]um [um $y1]um [um [expr {$x1 + $nm_internal}]]um \
                [um [expr {$y1 + $nm_internal}]]um
            select more net $layer
            incr count
        }
        if {$count} {
            set netfile [file join $rundir net_$rail]
            select save $netfile
            select clear
            set net [mag_nm [read_mag $netfile.mag] $lambda_nm]
            if {![dict size [dict get $net paint]]} {
                error "Magic selected no paint on the $rail net at its pin"
            }
            dict set nets $rail $net
        } else {
            dict set nets $rail [dict create paint {} labels {}]
        }
    }

    # extraction
    load $flatname
    extract path $rundir
    extract all
    set ext [read_ext [file join $rundir $flatname.ext]]
    set gates {}
    foreach device [dict get $ext devices] {
        lassign $device model x y gate
        lappend gates [list [expr {$x * $nm_internal}] [expr {$y * $nm_internal}] $gate]
    }

    # HVI from the GDS output rules
    cif ostyle gdsii
    feedback clear
    select top cell
    box grow c 10um
    cif see HVI
    set hvi {}
    set count [feedback count]
    for {set i 1} {$i <= $count} {incr i} {
        feedback find $i
        set rect {}
        foreach value [box values] {
            lappend rect [expr {$value * $nm_internal}]
        }
        lappend hvi $rect
    }
    feedback clear

    # checks
    set problems {}

    # Only a block of tiled stages may lay its VSS rail on its p+ bar, so
    # that two blocks stack about it; every other rail keeps to its edge.
    set bars {}
    if {[llength [dict get $top instances]]} {
        dict set bars VSS [rects_of [dict get $nets VSS] $pring_types]
    }
    set nmos [rects_of $flat $nmos_types]
    set pmos [rects_of $flat $pmos_types]
    lappend problems {*}[check_rings NMOS $nmos \
        [rects_of [dict get $nets VSS] $pring_types] \
        [rects_of $flat $pring_types] VSS p+]
    lappend problems {*}[check_rings PMOS $pmos \
        [rects_of [dict get $nets VDDA] $nring_types] \
        [rects_of $flat $nring_types] VDDA n+]

    lappend problems {*}[check_pins [dict get $top labels] $tech $boundary \
        [rects_of $flat $met1_types] $bars]
    lappend problems {*}[check_size $boundary $tech]

    set devices {}
    foreach kind {NMOS PMOS} rects [list $nmos $pmos] {
        foreach cluster [clusters $rects] {
            lappend devices [list $kind [lindex $cluster 0]]
        }
    }
    lappend problems {*}[check_groups [dict get $flat labels] $devices $gates $ext]

    if {[llength [rects_of $flat $mv_types]]} {
        if {![llength $hvi]} {
            error "Magic generated no HVI around the thick-oxide devices"
        }
        lappend problems {*}[check_keepout nwell [rects_of $flat nwell] \
            $boundary $keepout_nm]
    }
    lappend problems {*}[check_keepout HVI $hvi $boundary $keepout_nm]
    lappend problems {*}[check_outline $boundary [concat [rects_of $flat nwell] $hvi] \
        $tech $keepout_nm [unmarked_edges [dict get $top labels] $boundary \
            [rects_of $flat $met1_types]]]

    # straps of the rings and of tiled subcells
    set instances [instances_nm $top $subs $lambda_nm]
    set footprints [lindex $instances 1]
    set instances [lindex $instances 0]
    set pins [dict create VSS {} VDDA {}]
    foreach label [dict get $top labels] {
        lassign $label text layer rect port
        if {$port && [dict exists $pins $text]} {
            dict lappend pins $text $rect
        }
    }
    set floating [floating_met4 $flat]
    foreach rail {VSS VDDA} ring {p+ n+} types [list $pring_types $nring_types] {
        set net [dict get $nets $rail]
        lappend problems {*}[check_straps $ring $rail [rects_of $net $types] \
            [dict get $pins $rail] $net $strap_reach_nm]
        # a foot stands on the rail's met1, which may be wider than its label
        set feet {}
        set rail_met1 [rects_of $net $met1_types]
        foreach via [rects_of $net via1] {
            lassign $via x1 y1 x2 y2
            foreach rect [dict get $pins $rail] {
                lassign $rect a b c d
                set run [rail_run $rect $rail_met1]
                if {[llength $run]} {
                    lassign $run b d
                }
                if {2 * $a <= $x1 + $x2 && $x1 + $x2 <= 2 * $c &&
                    2 * $b <= $y1 + $y2 && $y1 + $y2 <= 2 * $d} {
                    lappend feet $via
                    break
                }
            }
        }
        lappend problems {*}[check_tiled_straps $rail $instances $footprints $feet]
        lappend problems {*}[check_shield_vias $rail $net $floating $instances \
            $footprints]
    }

    # phase connections
    lappend problems {*}[check_phase_wiring \
        [phase_wiring [dict get $top labels] $flat] $phase_tolerance_nm2]
    return $problems
}

# Instances of a read_mag dict as {id master transform} in nanometres, and
# each master's outline (its FIXED_BBOX, else its paint) in its own
# coordinates: {instances footprints}.
proc checklayout::instances_nm {top subs lambda_nm} {
    set unit [dict get $top unit_nm]
    set instances {}
    set footprints [dict create]
    foreach instance [dict get $top instances] {
        lassign $instance master id path transform array
        if {[llength $array]} {
            error "instance $id of $master is an array, which the strap check\
                does not read"
        }
        if {[llength $transform] != 6} {
            error "instance $id of $master has no transform"
        }
        lassign $transform a b c d e f
        lappend instances [list $id $master \
            [list $a $b [expr {$c * $unit}] $d $e [expr {$f * $unit}]]]
        if {[dict exists $footprints $master]} {
            continue
        }
        if {![dict exists $subs $master]} {
            error "subcell $master of instance $id was not read"
        }
        set sub [mag_nm [dict get $subs $master] $lambda_nm]
        if {[dict exists $sub props FIXED_BBOX]} {
            set values [dict get $sub props FIXED_BBOX]
            if {[llength $values] != 4 || ![ints $values]} {
                error "subcell $master has a garbled FIXED_BBOX"
            }
            set outline {}
            foreach value $values {
                lappend outline [expr {$value * [dict get $sub unit_nm]}]
            }
        } else {
            set rects {}
            dict for {layer list} [dict get $sub paint] {
                lappend rects {*}$list
            }
            set outline [bbox $rects]
        }
        dict set footprints $master $outline
    }
    return [list $instances $footprints]
}
