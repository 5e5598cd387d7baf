# ==============================================================================
# check_layout_mutate.tcl : faulty copies of a cell for the layout check
# ==============================================================================

# Run in Magic after lib/check_layout.tcl. Each mutation flattens the source
# cell into a new cell, breaks one property and saves it as $outdir/NAME.mag.

namespace eval mutate {
    variable tap_types {
        p {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
        n {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}
    }
    variable nmos_types {mvnmos mvnnmos nmos nnmos nmoslvt}
    variable pmos_types {mvpmos pmos pmoslvt pmosmvt pmoshvt}
}

proc mutate::box_nm {x1 y1 x2 y2} {
    box [checklayout::um $x1]um [checklayout::um $y1]um \
        [checklayout::um $x2]um [checklayout::um $y2]um
}

# Flat copy of src named name, loaded as the edit cell. Returns the copy's
# geometry in nanometres and the FIXED_BBOX of the source, if any.
proc mutate::start {src name} {
    load [file rootname [file normalize $src]]
    set fixed {}
    if {![catch {property FIXED_BBOX} value] && [llength $value] == 4} {
        set nm [expr {int(round(1000.0 * [cif scale out]))}]
        foreach v $value {
            lappend fixed [expr {$v * $nm}]
        }
    }
    flatten $name
    load $name
    save [file join $::outdir $name]
    lassign [tech lambda] num den
    set lambda_nm [expr {int(round(1000.0 * [cif scale out])) * $den / $num}]
    set mag [checklayout::mag_nm \
        [checklayout::read_mag [file join $::outdir $name.mag]] $lambda_nm]
    return [list $mag $fixed $lambda_nm]
}

# Saves the edit cell and writes FIXED_BBOX in the file's own units, because
# Magic 8.3 writes the property unscaled when the file carries no magscale.
proc mutate::finish {name fixed lambda_nm} {
    set path [file join $::outdir $name.mag]
    save [file rootname $path]
    if {![llength $fixed]} {
        return
    }
    set mag [checklayout::read_mag $path]
    lassign [dict get $mag scale] num den
    set unit [expr {$lambda_nm * $num / $den}]
    set values {}
    foreach v $fixed {
        lappend values [expr {$v / $unit}]
    }
    set fd [open $path]
    set lines [split [string trimright [read $fd] \n] \n]
    close $fd
    set out {}
    set done 0
    foreach line $lines {
        if {[string match "string FIXED_BBOX *" $line]} {
            continue
        }
        if {$line eq "<< end >>" && !$done} {
            if {"<< properties >>" ni $out} {
                lappend out "<< properties >>"
            }
            lappend out "string FIXED_BBOX $values"
            set done 1
        }
        lappend out $line
    }
    set fd [open $path w]
    puts $fd [join $out \n]
    close $fd
}

# every tap of one ring type erased
proc mutate::noring {src name kind} {
    variable tap_types
    lassign [start $src $name] mag fixed lambda_nm
    select top cell
    foreach type [dict get $tap_types $kind] {
        erase $type
    }
    finish $name $fixed $lambda_nm
}

# a gap cut through the left bar of one ring type at its middle height
proc mutate::openring {src name kind} {
    variable tap_types
    lassign [start $src $name] mag fixed lambda_nm
    set rects [checklayout::rects_of $mag [dict get $tap_types $kind]]
    lassign [checklayout::bbox $rects] x1 y1 x2 y2
    set mid [expr {($y1 + $y2) / 2}]
    # the bar may be several strips side by side (tap, contacts, tap)
    set right $x1
    set grown 1
    while {$grown} {
        set grown 0
        foreach rect $rects {
            lassign $rect a b c d
            if {$a <= $right && $b <= $mid && $mid <= $d && $c > $right} {
                set right $c
                set grown 1
            }
        }
    }
    box_nm $x1 [expr {$mid - 200}] $right [expr {$mid + 200}]
    foreach type [dict get $tap_types $kind] {
        erase $type
    }
    finish $name $fixed $lambda_nm
}

# Pin label centre moved by shift nm across its tracks. The label is shrunk
# from one side so that it stays on its metal.
proc mutate::pinmove {src name pin shift} {
    lassign [start $src $name] mag fixed lambda_nm
    set target {}
    foreach label [dict get $mag labels] {
        lassign $label text layer rect port
        if {!$port} {
            continue
        }
        if {$text eq $pin || ($pin eq "" && $text ni {VSS VDDA})} {
            set pin $text
            set target $label
            break
        }
    }
    if {$target eq ""} {
        error "mutate::pinmove: no pin $pin"
    }
    lassign $target text layer rect port
    lassign $rect x1 y1 x2 y2
    box_nm $x1 $y1 $x2 $y2
    set index [port index]
    erase labels
    set step [expr {2 * $shift}]
    if {$layer in {metal1 met1 m1}} {
        if {$y2 - $y1 >= $step} {
            set y1 [expr {$y1 + $step}]
        } else {
            incr y1 $shift
            incr y2 $shift
        }
    } else {
        if {$x2 - $x1 >= $step} {
            set x1 [expr {$x1 + $step}]
        } else {
            incr x1 $shift
            incr x2 $shift
        }
    }
    box_nm $x1 $y1 $x2 $y2
    label $pin c $layer
    port make $index
    finish $name $fixed $lambda_nm
    return $pin
}

# the left device of the lowest row of a group erased
proc mutate::nodummy {src name group} {
    variable nmos_types
    variable pmos_types
    lassign [start $src $name] mag fixed lambda_nm
    set area {}
    foreach label [dict get $mag labels] {
        lassign $label text layer rect
        if {$area eq "" && [regexp {^group:(.+)$} $text -> found]
                && ($group eq "" || $found eq $group)} {
            set area $rect
            set group $found
        }
    }
    if {$area eq ""} {
        error "mutate::nodummy: no group $group"
    }
    lassign $area gx1 gy1 gx2 gy2
    set inside {}
    foreach type [concat $nmos_types $pmos_types] {
        foreach cluster [checklayout::clusters [checklayout::rects_of $mag $type]] {
            lassign [lindex $cluster 0] x1 y1 x2 y2
            if {$x1 >= $gx1 && $x2 <= $gx2 && $y1 >= $gy1 && $y2 <= $gy2} {
                lappend inside [list $type $x1 $y1 $x2 $y2]
            }
        }
    }
    if {![llength $inside]} {
        error "mutate::nodummy: group $group has no devices"
    }
    set low [lindex [lsort -integer -index 2 $inside] 0 2]
    set row {}
    foreach device $inside {
        if {[lindex $device 2] == $low} {
            lappend row $device
        }
    }
    lassign [lindex [lsort -integer -index 1 $row] 0] type x1 y1 x2 y2
    # Diffusion is painted back over the gate so that the island stays whole
    # and the HVI grown around it does not change.
    box_nm $x1 $y1 $x2 $y2
    erase $type
    paint [expr {$type in $nmos_types ? "mvndiff" : "mvpdiff"}]
    finish $name $fixed $lambda_nm
    return $group
}

# The n-well shape nearest an edge grown toward it until it stands push nm
# inside the keep-out.
proc mutate::nwell {src name keepout push} {
    lassign [start $src $name] mag fixed lambda_nm
    set boundary $fixed
    if {![llength $boundary]} {
        select top cell
        set nm [expr {int(round(1000.0 * [cif scale out]))}]
        foreach v [box values] {
            lappend boundary [expr {$v * $nm}]
        }
    }
    lassign $boundary bx1 by1 bx2 by2
    set best {}
    foreach rect [checklayout::rects_of $mag nwell] {
        lassign $rect x1 y1 x2 y2
        foreach side {left bottom right top} distance [list \
                [expr {$x1 - $bx1}] [expr {$y1 - $by1}] \
                [expr {$bx2 - $x2}] [expr {$by2 - $y2}]] {
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $side $rect]
            }
        }
    }
    if {$best eq ""} {
        error "mutate::nwell: no n-well"
    }
    lassign $best distance side rect
    lassign $rect x1 y1 x2 y2
    set edge [expr {$keepout - $push}]
    switch $side {
        left   { box_nm [expr {$bx1 + $edge}] $y1 $x1 $y2 }
        bottom { box_nm $x1 [expr {$by1 + $edge}] $x2 $y1 }
        right  { box_nm $x2 $y1 [expr {$bx2 - $edge}] $y2 }
        top    { box_nm $x1 $y2 $x2 [expr {$by2 - $edge}] }
    }
    paint nwell
    finish $name $fixed $lambda_nm
    return $side
}
