# ==============================================================================
# schematic.tcl : SPICE schematic reader, devices stated as drawn
# ==============================================================================

# Every kit device is stated as drawn: w and l of one finger and m parallel
# fingers (1 when absent). nf and mult are refused, because the kit's LVS
# setup drops them and a run of the schematic would then model other devices
# than the layout's.

namespace eval schematic {
    variable kit_prefix sky130_fd_pr__
}

# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

# Lines of a SPICE file as {number text}, with '+' continuations joined to the
# statement above. A continuation under a comment, a blank line or nothing is
# refused, because it is not clear what it continues.
proc schematic::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd

    set result {}
    set number 0
    set open 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {!$open} {
                error "$path:$number: continuation '$line' follows no statement"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        set open [expr {$line ne "" && [string index $line 0] ne "*"}]
        lappend result [list $number $line]
    }
    return $result
}

proc schematic::is_comment {line} {
    return [expr {$line eq "" || [string index $line 0] eq "*"}]
}

# Statements of a SPICE file without comments, each {where line words head}
# with where as path:line and head the first word in lower case.
proc schematic::statements {path} {
    set result {}
    foreach entry [lines $path] {
        lassign $entry number line
        if {[is_comment $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lappend result [list "$path:$number" $line $words [string tolower [lindex $words 0]]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Subckts
# ------------------------------------------------------------------------------

# A positive size in micrometres, written as a bare number.
proc schematic::size {key value where} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$where: $key '$value' is not a positive size in um"
    }
    return [expr {double($value)}]
}

proc schematic::is_kit {model} {
    variable kit_prefix
    return [string match -nocase $kit_prefix* $model]
}

# Splits an X line into {name nodes model params}; every parameter must
# follow the last node.
proc schematic::split_instance {line where} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
                error "$where: cannot read parameter '$word' in '$line'"
            }
            set key [string tolower $key]
            if {[dict exists $params $key]} {
                error "$where: parameter '$key' given twice in '$line'"
            }
            dict set params $key $value
        } elseif {[dict size $params]} {
            error "$where: '$word' after the parameters in '$line'"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "$where: short instance line '$line'"
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] \
                [lindex $positional end] $params]
}

# One subckt of a schematic file. Returns a dict with ports and items, each
# item {leaf name model d g s b w l m} or {instance name subckt nodes}.
# Lines outside every subckt may only be comments and .end; lines of other
# subckts are not this subckt's and are left to their own reading.
proc schematic::read_subckt {path name} {
    set state    before
    set ports    {}
    set items    {}
    set found    0
    set finished 0
    foreach statement [statements $path] {
        lassign $statement where line words head

        if {$head eq ".subckt"} {
            if {$state ne "before"} {
                error "$where: .subckt inside a subckt"
            }
            if {[llength $words] < 2} {
                error "$where: .subckt without a name"
            }
            if {[string equal -nocase [lindex $words 1] $name]} {
                if {$found} {
                    error "$where: subckt $name defined twice"
                }
                set found 1
                set state inside
                set ports [lrange $words 2 end]
                foreach port $ports {
                    if {[string first = $port] >= 0} {
                        error "$where: parameter '$port' on the .subckt line"
                    }
                }
            } else {
                set state other
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$state eq "before"} {
                error "$where: .ends outside a subckt"
            }
            if {$state eq "inside"} {
                set finished 1
            }
            set state before
            continue
        }
        if {$state eq "other"} {
            continue
        }
        if {$state eq "before"} {
            if {$head eq ".end" && [llength $words] == 1} {
                continue
            }
            error "$where: unparsed line '$line' outside a subckt"
        }
        if {[string index $head 0] ne "x"} {
            error "$where: unparsed line '$line' in subckt $name"
        }
        lappend items [item $line $where]
    }
    if {!$found} {
        error "no subckt $name in '$path'"
    }
    if {!$finished} {
        error "subckt $name in '$path' has no .ends"
    }
    return [dict create ports $ports items $items]
}

# One X line of a schematic: a kit device or an instance of a subckt.
proc schematic::item {line where} {
    lassign [split_instance $line $where] name nodes model params
    if {![is_kit $model]} {
        if {[dict size $params]} {
            error "$where: parameters on instance '$line'"
        }
        return [list instance $name $model $nodes]
    }
    if {[llength $nodes] != 4} {
        error "$where: kit device with [llength $nodes] terminals, not 4, in '$line'"
    }
    set m 1
    set sizes {}
    dict for {key value} $params {
        switch -- $key {
            w - l {
                dict set sizes $key [size $key $value $where]
            }
            m {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$where: m '$value' is not a whole number of fingers in '$line'"
                }
                set m [expr {int($value)}]
            }
            nf - mult {
                error "$where: '$key' in '$line'; state parallel fingers with m"
            }
            default {
                error "$where: unknown parameter '$key' in '$line'"
            }
        }
    }
    if {![dict exists $sizes w] || ![dict exists $sizes l]} {
        error "$where: no w= or l= in '$line'"
    }
    lassign $nodes d g s b
    return [list leaf $name $model $d $g $s $b [dict get $sizes w] [dict get $sizes l] $m]
}

# ------------------------------------------------------------------------------
# Devices of one subckt
# ------------------------------------------------------------------------------

# Returns {name {d g s b model w l m} ...} for the kit devices of one subckt,
# which must hold no subckt instances.
proc schematic::devices {path name} {
    set devices {}
    foreach item [dict get [read_subckt $path $name] items] {
        if {[lindex $item 0] ne "leaf"} {
            lassign $item - inst model
            error "schematic::devices: $inst in $name is no kit device\
                (a short device line, or an instance of $model)"
        }
        lassign $item - inst model d g s b w l m
        dict set devices $inst [dict create d $d g $g s $s b $b model $model w $w l $l m $m]
    }
    if {![dict size $devices]} {
        error "schematic::devices: no devices of $name in '$path'"
    }
    return $devices
}
