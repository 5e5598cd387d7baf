# ==============================================================================
# tech.tcl : site and routing tracks from the technology LEF
# ==============================================================================

namespace eval tech {
    variable routing {li1 met1 met2 met3 met4 met5}
}

# ------------------------------------------------------------------------------
# Technology LEF of the kit
# ------------------------------------------------------------------------------

proc tech::default_lef {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "tech::default_lef: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd \
                techlef sky130_fd_sc_hd__nom.tlef]
}

proc tech::number {what text} {
    if {![string is double -strict $text] || $text <= 0} {
        error "tech: $what is not a positive number: '$text'"
    }
    return [expr {double($text)}]
}

# index of "END name" from start on
proc tech::block_end {words start name path} {
    set count [llength $words]
    for {set i $start} {$i < $count - 1} {incr i} {
        if {[lindex $words $i] eq "END" && [lindex $words [expr {$i + 1}]] eq $name} {
            return $i
        }
    }
    error "tech::read_lef: block $name has no END in '$path'"
}

# fields of one SITE or LAYER block from its statements
proc tech::block_entry {kind name words} {
    set entry {}
    set statement {}
    foreach word $words {
        if {$word ne ";"} {
            lappend statement $word
            continue
        }
        set key [lindex $statement 0]
        set values [lrange $statement 1 end]
        set statement {}
        switch -- $kind/$key {
            SITE/SIZE {
                if {[llength $values] != 3 || [lindex $values 1] ne "BY"} {
                    error "tech::read_lef: garbled SIZE in site $name: '$values'"
                }
                dict set entry width  [number "site width"  [lindex $values 0]]
                dict set entry height [number "site height" [lindex $values 2]]
            }
            LAYER/TYPE -
            LAYER/DIRECTION {
                dict set entry [string tolower $key] [lindex $values 0]
            }
            LAYER/PITCH -
            LAYER/OFFSET {
                set field [string tolower $key]
                if {[llength $values] < 1 || [llength $values] > 2} {
                    error "tech::read_lef: garbled $key in layer $name: '$values'"
                }
                dict set entry ${field}_x [number "$name $field" [lindex $values 0]]
                dict set entry ${field}_y [number "$name $field" [lindex $values end]]
            }
            LAYER/WIDTH {
                # a single value; WIDTH rows of a spacing table have more
                if {[llength $values] == 1} {
                    dict set entry width [number "$name width" [lindex $values 0]]
                }
            }
        }
    }
    if {[llength $statement]} {
        error "tech::read_lef: $kind $name ends inside a statement: '$statement'"
    }
    return $entry
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Returns a dict:
#   site   {name unithd width W height H}
#   layers {li1 {direction D pitch P offset O width W pitch_x .. pitch_y ..
#                offset_x .. offset_y ..} met1 {..} ...}
# pitch and offset are taken across the tracks: the x value for a vertical
# layer, the y value for a horizontal one.
proc tech::read_lef {{path ""} {sitename unithd}} {
    variable routing
    if {$path eq ""} {
        set path [default_lef]
    }
    if {![file readable $path]} {
        error "tech::read_lef: cannot read '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd

    # words, with quoted strings emptied and ';' as a word of its own
    regsub -all -line {#.*$} $text "" text
    regsub -all {"[^"]*"} $text {""} text
    set words [regexp -all -inline {\S+} [string map {";" " ; "} $text]]

    set site {}
    set layers {}
    set count [llength $words]
    set i 0
    while {$i < $count} {
        set key [lindex $words $i]
        if {$key in {SITE LAYER VIA VIARULE MACRO NONDEFAULTRULE}} {
            set name [lindex $words [expr {$i + 1}]]
            set stop [block_end $words [expr {$i + 2}] $name $path]
            if {$key in {SITE LAYER}} {
                set entry [block_entry $key $name \
                               [lrange $words [expr {$i + 2}] [expr {$stop - 1}]]]
                if {$key eq "SITE" && $name eq $sitename} {
                    set site $entry
                } elseif {$key eq "LAYER" && $name in $routing} {
                    dict set layers $name $entry
                }
            }
            set i [expr {$stop + 2}]
        } elseif {$key in {UNITS PROPERTYDEFINITIONS SPACING}} {
            set i [expr {[block_end $words [expr {$i + 1}] $key $path] + 2}]
        } elseif {$key eq "END"} {
            incr i 2
        } else {
            set stop [lsearch -exact -start $i $words ";"]
            if {$stop < 0} {
                error "tech::read_lef: statement '$key' has no ';' in '$path'"
            }
            set i [expr {$stop + 1}]
        }
    }

    if {$site eq "" || ![dict exists $site width] || ![dict exists $site height]} {
        error "tech::read_lef: no site $sitename with a SIZE in '$path'"
    }
    dict set site name $sitename
    foreach layer $routing {
        if {![dict exists $layers $layer]} {
            error "tech::read_lef: no routing layer $layer in '$path'"
        }
        set entry [dict get $layers $layer]
        foreach field {direction pitch_x offset_x width} {
            if {![dict exists $entry $field]} {
                error "tech::read_lef: layer $layer has no [lindex [split $field _] 0]"
            }
        }
        switch -- [dict get $entry direction] {
            HORIZONTAL { set axis y }
            VERTICAL   { set axis x }
            default {
                error "tech::read_lef: layer $layer has direction\
                       '[dict get $entry direction]'"
            }
        }
        dict set entry direction [string tolower [dict get $entry direction]]
        dict set entry pitch  [dict get $entry pitch_$axis]
        dict set entry offset [dict get $entry offset_$axis]
        dict set layers $layer $entry
    }
    return [dict create site $site layers $layers]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# coordinate of track k of a layer
proc tech::track {tech layer k} {
    set entry [dict get $tech layers $layer]
    return [expr {[dict get $entry offset] + $k * [dict get $entry pitch]}]
}

# index of the track at or above a coordinate
proc tech::track_above {tech layer value} {
    set entry [dict get $tech layers $layer]
    set pitch [dict get $entry pitch]
    set offset [dict get $entry offset]
    return [expr {int(ceil(($value - $offset) / $pitch - 1e-6))}]
}

# 1 when a coordinate lies on a track of the layer (within 1 nm)
proc tech::on_track {tech layer value} {
    set entry [dict get $tech layers $layer]
    set pitch [dict get $entry pitch]
    set steps [expr {($value - [dict get $entry offset]) / $pitch}]
    return [expr {abs($steps - round($steps)) * $pitch < 0.001}]
}
