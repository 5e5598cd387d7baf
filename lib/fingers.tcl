# ==============================================================================
# fingers.tcl : finger sizes of extracted devices against the schematic
# ==============================================================================

# Sizes are compared in integer nanometres. Net names are compared without
# case, as SPICE reads them.

namespace eval fingers {
    variable kit_prefix    sky130_fd_pr__
    variable layout_params {ad pd as ps w l}
    variable config        signoff/lovtherm.toml
    variable timeout       600
}

# ------------------------------------------------------------------------------
# Lines and numbers
# ------------------------------------------------------------------------------

# Lines of a SPICE file as {number text}, with '+' continuations joined to the
# statement above. A continuation under a comment, a blank line or nothing is
# refused, because it is not clear what it continues.
proc fingers::lines {path} {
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

proc fingers::is_comment {line} {
    return [expr {$line eq "" || [string index $line 0] eq "*"}]
}

# Statements of a SPICE file without comments, each {where line words head}
# with where as path:line and head the first word in lower case.
proc fingers::statements {path} {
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

# micrometres to integer nanometres
proc fingers::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc fingers::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# A positive size in micrometres, written as a bare number.
proc fingers::size {key value where} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$where: $key '$value' is not a positive size in um"
    }
    return [expr {double($value)}]
}

proc fingers::is_kit {model} {
    variable kit_prefix
    return [string match -nocase $kit_prefix* $model]
}

# Splits an X line into {name nodes model params}; every parameter must
# follow the last node.
proc fingers::split_instance {line where} {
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

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# One subckt of a schematic file. Returns a dict with ports and items, each
# item {leaf name model d g s b w l m} or {instance name subckt nodes}.
# Lines outside every subckt may only be comments and .end; lines of other
# subckts are not this subckt's and are left to their own reading.
proc fingers::read_subckt {path name} {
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
        lappend items [schematic_item $line $where]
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
proc fingers::schematic_item {line where} {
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

# Kit devices of subckt name in path, flattened through its instances. A
# subckt NAME is read from ROOT/cells/NAME/NAME.spice. An internal net n of
# instance X1 becomes x1_n, as in the extracted netlist. Returns a list of
# dicts {name model d g s b w l m}.
proc fingers::schematic {path name root} {
    set subckt [read_subckt $path $name]
    set nets [dict create]
    foreach port [dict get $subckt ports] {
        dict set nets [string tolower $port] $port
    }
    return [flatten $subckt $root "" $nets [list [string tolower $name]]]
}

# nets maps each port, lower case, to the parent's net
proc fingers::flatten {subckt root prefix nets stack} {
    set devices {}
    foreach item [dict get $subckt items] {
        if {[lindex $item 0] eq "leaf"} {
            lassign $item kind inst model d g s b w l m
            set device [dict create name $prefix$inst model $model w $w l $l m $m]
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
        set inner [read_subckt $file $sub]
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
            $prefix[string tolower $inst]_ $map [concat $stack [list [string tolower $sub]]]]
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
    foreach statement [statements $path] {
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
        lassign [split_instance $line $where] inst nodes model params
        if {[llength $nodes] != 4 || ![is_kit $model]} {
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
        lappend devices [dict create name $inst model $model d $d g $g s $s b $b \
            w [size w [dict get $params w] $where] l [size l [dict get $params l] $where]]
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
    variable kit_prefix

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
