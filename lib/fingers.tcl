# ==============================================================================
# fingers.tcl : finger sizes of extracted devices against the schematic
# ==============================================================================

# Sizes are compared in integer nanometres. Net names are compared without
# case, as SPICE reads them.

source [file join [file dirname [file normalize [info script]]] schematic.tcl]

namespace eval fingers {
    variable layout_params {ad pd as ps w l}
    variable config        signoff/lovtherm.toml
    variable timeout       600
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# micrometres to integer nanometres
proc fingers::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc fingers::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# Kit devices of subckt name in path, flattened through its instances. A
# subckt NAME is read from ROOT/cells/NAME/NAME.spice. An internal net n of
# instance X1 becomes x1_n, as in the extracted netlist. Returns a list of
# dicts {name model d g s b w l m cell local}, where cell is the subckt that
# holds the device and local its name there.
proc fingers::schematic {path name root} {
    set subckt [schematic::read_subckt $path $name]
    set nets [dict create]
    foreach port [dict get $subckt ports] {
        dict set nets [string tolower $port] $port
    }
    return [flatten $subckt $root "" $nets [list [string tolower $name]] $name]
}

# nets maps each port, lower case, to the parent's net
proc fingers::flatten {subckt root prefix nets stack cell} {
    set devices {}
    foreach item [dict get $subckt items] {
        if {[lindex $item 0] eq "leaf"} {
            lassign $item kind inst model d g s b w l m
            set device [dict create name $prefix$inst model $model w $w l $l m $m \
                            cell $cell local $inst]
            foreach terminal {d g s b} net [list $d $g $s $b] {
                dict set device $terminal [resolve $nets $prefix $net]
            }
            lappend devices $device
            continue
        }

        # subckt instance
        lassign $item kind inst sub nodes
        if {[string tolower $sub] in $stack} {
            error "instance $prefix$inst of $sub: recursion through [join $stack { > }]"
        }
        set file [file join $root cells $sub $sub.spice]
        if {![file exists $file]} {
            error "instance $prefix$inst of unknown subckt $sub: no '$file'"
        }
        set inner [schematic::read_subckt $file $sub]
        set ports [dict get $inner ports]
        if {[llength $ports] != [llength $nodes]} {
            error "instance $prefix$inst of $sub has [llength $nodes] nodes,\
                $sub has [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports node $nodes {
            dict set map [string tolower $port] [resolve $nets $prefix $node]
        }
        lappend devices {*}[flatten $inner $root \
            $prefix[string tolower $inst]_ $map [concat $stack [list [string tolower $sub]]] $sub]
    }
    return $devices
}

proc fingers::resolve {nets prefix net} {
    set key [string tolower $net]
    if {[dict exists $nets $key]} {
        return [dict get $nets $key]
    }
    return $prefix$net
}

# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

# Devices of the flat netlist that signoff extract writes: a .subckt, device
# lines "X d g s b model params", wiring capacitors "C a b value" and
# comments. Any other line fails. Returns a list of dicts {name model d g s b
# w l}.
proc fingers::extracted {path name} {
    variable layout_params
    set state before
    set devices {}
    foreach statement [schematic::statements $path] {
        lassign $statement where line words head

        if {$state eq "before"} {
            if {$head ne ".subckt" || [llength $words] < 2} {
                error "$where: unknown line '$line' before the .subckt"
            }
            if {![string equal -nocase [lindex $words 1] $name]} {
                error "$where: subckt [lindex $words 1], not $name"
            }
            set state inside
            continue
        }
        if {$state eq "after"} {
            error "$where: unknown line '$line' after the .ends"
        }
        if {$head eq ".ends"} {
            if {[llength $words] > 2 || ([llength $words] == 2 &&
                    ![string equal -nocase [lindex $words 1] $name])} {
                error "$where: '$line' does not end subckt $name"
            }
            set state after
            continue
        }

        # wiring capacitor
        if {[string index $head 0] eq "c"} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "$where: cannot read capacitor line '$line'"
            }
            continue
        }
        if {[string index $head 0] ne "x"} {
            error "$where: unknown line '$line'"
        }

        # device
        lassign [schematic::split_instance $line $where] inst nodes model params
        if {[llength $nodes] != 4 || ![schematic::is_kit $model]} {
            error "$where: '$line' is not a four-terminal kit device"
        }
        dict for {key value} $params {
            if {$key ni $layout_params} {
                error "$where: unknown parameter '$key' in '$line'"
            }
            if {![string is double -strict $value]} {
                error "$where: $key '$value' is not a number in '$line'"
            }
        }
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "$where: no w= or l= in '$line'"
        }
        lassign $nodes d g s b
        set w [schematic::size w [dict get $params w] $where]
        set l [schematic::size l [dict get $params l] $where]
        lappend devices [dict create name $inst model $model d $d g $g s $s b $b w $w l $l]
    }
    if {$state eq "before"} {
        error "no subckt $name in '$path'"
    }
    if {$state eq "inside"} {
        error "subckt $name in '$path' has no .ends"
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# model, gate, bulk and the unordered drain-source pair
proc fingers::key {device} {
    set ends [lsort [list [string tolower [dict get $device d]] \
                          [string tolower [dict get $device s]]]]
    return [list [string tolower [dict get $device model]] \
                 [string tolower [dict get $device g]] \
                 [string tolower [dict get $device b]] {*}$ends]
}

# all four terminals on one net
proc fingers::shorted {device} {
    set nets {}
    foreach terminal {d g s b} {
        lappend nets [string tolower [dict get $device $terminal]]
    }
    return [expr {[llength [lsort -unique $nets]] == 1}]
}

# fingers {w l} sorted by w, then l
proc fingers::by_size {fingers} {
    return [lsort -integer -index 0 [lsort -integer -index 1 $fingers]]
}

# "2 fingers of 1.000 by 2.000 um", one phrase for each size
proc fingers::describe {fingers} {
    if {![llength $fingers]} {
        return "no finger"
    }
    set counts [dict create]
    foreach finger $fingers {
        dict incr counts $finger
    }
    set phrases {}
    dict for {finger count} $counts {
        lassign $finger w l
        set noun [expr {$count == 1 ? "finger" : "fingers"}]
        lappend phrases "$count $noun of [um $w] by [um $l] um"
    }
    return [join $phrases " and "]
}

# Compares the fingers on each key. schematic holds dicts {name model d g s
# b w l m}, layout dicts {name model d g s b w l}. Returns problem lines.
proc fingers::compare {schematic layout} {
    set kit_prefix $::schematic::kit_prefix

    # fingers on each key
    set keys [dict create]
    foreach side {schematic layout} devices [list $schematic $layout] {
        foreach device $devices {
            if {[shorted $device]} {
                continue
            }
            set key [key $device]
            if {![dict exists $keys $key]} {
                dict set keys $key [dict create schematic {} layout {} \
                    schematic_names {} layout_names {} shown $device]
            }
            set entry [dict get $keys $key]
            if {$side eq "schematic" && ![llength [dict get $entry schematic_names]]} {
                dict set entry shown $device
            }
            dict lappend entry ${side}_names [dict get $device name]
            set count [expr {$side eq "schematic" ? [dict get $device m] : 1}]
            set finger [list [nm [dict get $device w]] [nm [dict get $device l]]]
            for {set i 0} {$i < $count} {incr i} {
                dict lappend entry $side $finger
            }
            dict set keys $key $entry
        }
    }

    set problems {}
    foreach key [lsort [dict keys $keys]] {
        set entry [dict get $keys $key]
        set drawn [by_size [dict get $entry schematic]]
        set found [by_size [dict get $entry layout]]
        if {$drawn eq $found} {
            continue
        }
        set shown [dict get $entry shown]
        set nets {}
        foreach terminal {d g s b} {
            lappend nets [dict get $shown $terminal]
        }
        set model [dict get $shown model]
        if {[string match -nocase $kit_prefix* $model]} {
            set model [string range $model [string length $kit_prefix] end]
        }
        if {[llength [dict get $entry schematic_names]]} {
            set who [join [dict get $entry schematic_names] ", "]
        } else {
            set who "no schematic device, layout [join [dict get $entry layout_names] {, }]"
        }
        lappend problems "finger: $who ([join $nets { }], $model): schematic\
            [describe $drawn], layout [describe $found]"
    }
    return [lsort $problems]
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

# Compares two files. Every error becomes a problem line, so a comparison
# that cannot run fails.
proc fingers::check_files {schematic extracted cell root} {
    if {[catch {
        set problems [compare [fingers::schematic $schematic $cell $root] \
                          [extracted $extracted $cell]]
    } message]} {
        return [list "finger: [lindex [split $message \n] 0]"]
    }
    return $problems
}

# Extracts cell with signoff in root and compares the netlist with the
# schematic. The old netlist is deleted first, so that a run that writes
# none cannot pass on a stale one.
proc fingers::check {root cell} {
    variable config
    variable timeout
    set root [file normalize $root]
    set netlist [file join $root build extracted $cell.spice]
    set schematic [file join $root cells $cell $cell.spice]

    if {[catch {file delete -force $netlist} message]} {
        return [list "finger: cannot delete the old netlist: $message"]
    }

    set old [pwd]
    if {[catch {cd $root} message]} {
        return [list "finger: $message"]
    }
    set status [catch {
        exec timeout $timeout signoff extract $config $cell < /dev/null 2>@1
    } output options]
    cd $old
    if {$status} {
        set said [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        set last [lindex $said end]
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list "finger: signoff extract of $cell did not run: $last"]
        }
        if {[lindex $code 2] == 124} {
            return [list "finger: signoff extract of $cell timed out after $timeout s"]
        }
        return [list "finger: signoff extract of $cell exited with status\
            [lindex $code 2]: $last"]
    }
    if {![file exists $netlist]} {
        return [list "finger: signoff extract of $cell wrote no $netlist"]
    }
    return [check_files $schematic $netlist $cell $root]
}
