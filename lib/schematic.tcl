# ==============================================================================
# schematic.tcl : device list of a subckt in a SPICE schematic
# ==============================================================================

namespace eval schematic {}

# Returns {name {d g s b model w l m} ...} for the X lines of one subckt. Each
# device is stated as drawn: w and l of one finger, m parallel fingers (1 when
# absent). nf and mult are refused, because the kit's LVS setup drops them and
# a run of the schematic would then model other devices than the layout's.
proc schematic::devices {path name} {
    if {![file readable $path]} {
        error "schematic::devices: cannot read '$path'"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set inside 0
    set devices {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set inside [expr {$found eq $name}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            error "schematic::devices: short device line '$line'"
        }
        lassign $words inst d g s b model
        set params {}
        foreach word [lrange $words 6 end] {
            if {[regexp -nocase {^(nf|mult)=} $word -> key]} {
                error "schematic::devices: '$key' in '$line'; state parallel fingers with m"
            }
            if {[regexp -nocase {^m=(.*)$} $word -> value]} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "schematic::devices: m '$value' is not a whole number of fingers in '$line'"
                }
                dict set params m [expr {int($value)}]
                continue
            }
            if {![regexp -nocase {^(w|l)=([0-9.eE+-]+)u?$} $word -> key value]} {
                continue
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "schematic::devices: $key '$value' is not a positive size in '$line'"
            }
            dict set params [string tolower $key] [expr {double($value)}]
        }
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "schematic::devices: no w= or l= in '$line'"
        }
        if {![dict exists $params m]} {
            dict set params m 1
        }
        dict set devices $inst [dict create d $d g $g s $s b $b model $model \
                                    w [dict get $params w] l [dict get $params l] \
                                    m [dict get $params m]]
    }
    if {![dict size $devices]} {
        error "schematic::devices: no devices of $name in '$path'"
    }
    return $devices
}
