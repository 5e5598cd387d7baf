# ==============================================================================
# pins.tcl : LEF pin directions against the schematic
# ==============================================================================

# Port names of the schematic are matched without case, as SPICE reads them,
# but a LEF PIN must spell its port exactly as the .subckt line does, because
# a placer reads the LEF name as written.

source [file join [file dirname [file normalize [info script]]] fingers.tcl]

namespace eval pins {
    variable rails {
        VDDA {INOUT POWER}
        VSS  {INOUT GROUND}
    }
    variable directions {INPUT OUTPUT {OUTPUT TRISTATE} INOUT FEEDTHRU}
    variable uses       {SIGNAL ANALOG POWER GROUND CLOCK}

    # statements, each ended by ';', that may stand in each LEF block
    variable library_words {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS}
    variable macro_words   {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE}
    variable pin_words {
        DIRECTION USE SHAPE ANTENNAGATEAREA ANTENNADIFFAREA
        ANTENNAPARTIALMETALAREA ANTENNAPARTIALMETALSIDEAREA
        ANTENNAPARTIALCUTAREA ANTENNAMODEL ANTENNAMAXAREACAR
        ANTENNAMAXSIDEAREACAR ANTENNAMAXCUTCAR
    }
    variable geometry_words {LAYER RECT POLYGON PATH VIA WIDTH CLASS}

    # statement forms, NUM standing for a number
    variable forms {
        VERSION              {VERSION NUM}
        NOWIREEXTENSIONATPIN {NOWIREEXTENSIONATPIN (ON|OFF)}
        DIVIDERCHAR          {DIVIDERCHAR "."}
        BUSBITCHARS          {BUSBITCHARS ".."}
        CLASS                {CLASS [A-Z]+( [A-Z_]+)?}
        FOREIGN              {FOREIGN \S+( NUM NUM( F?[NSEW])?)?}
        ORIGIN               {ORIGIN NUM NUM}
        SIZE                 {SIZE NUM BY NUM}
        SYMMETRY             {SYMMETRY( (X|Y|R90))+}
        SITE                 {SITE \S+}
        SHAPE                {SHAPE (ABUTMENT|RING|FEEDTHRU)}
        ANTENNAMODEL         {ANTENNAMODEL OXIDE[1-4]}
        ANTENNA              {ANTENNA[A-Z]+ NUM( LAYER \S+)?}
        LAYER                {LAYER \S+( (SPACING|DESIGNRULEWIDTH) NUM)?}
        RECT                 {RECT( MASK [0-9]+)?( NUM){4}}
        POLYGON              {POLYGON( MASK [0-9]+)?( NUM NUM){3,}}
        PATH                 {PATH( MASK [0-9]+)?( NUM NUM)+}
        VIA                  {VIA( MASK [0-9]+)? NUM NUM \S+}
        WIDTH                {WIDTH NUM}
    }

    # token stream of the LEF being read
    variable tokens {}
    variable index  0
    variable where  ""
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# A kit MOS device, by its model name.
proc pins::is_mos {model} {
    set rest [string range $model [string length $::schematic::kit_prefix] end]
    return [expr {[schematic::is_kit $model] && [regexp -nocase {^(special_)?[np]fet_} $rest]}]
}

# Names as "a, b, c and 2 more".
proc pins::names {list} {
    set shown [lrange $list 0 3]
    set text [join $shown ", "]
    if {[llength $list] > 4} {
        append text " and [expr {[llength $list] - 4}] more"
    }
    return $text
}

# Direction and use of each port of subckt name in path, flattened through
# its instances. Returns a list of {port direction uses evidence}, where uses
# lists the LEF USE words that fit; direction is empty when it cannot be
# derived, and evidence then says why. SIGNAL and ANALOG both fit every port
# but the rails, because the schematic does not tell them apart.
proc pins::derive {path name root} {
    variable rails
    set ports [dict get [schematic::read_subckt $path $name] ports]
    set seen {}
    foreach port $ports {
        if {[string tolower $port] in $seen} {
            error "port $port of $name is listed twice"
        }
        lappend seen [string tolower $port]
    }

    # terminals on each net
    set touches [dict create]
    foreach device [fingers::schematic $path $name $root] {
        set device_name [dict get $device name]
        set model [dict get $device model]
        if {![is_mos $model]} {
            error "device $device_name ($model) is no MOS device;\
                directions are derived from MOS devices only"
        }
        foreach terminal {d g s b} {
            set net [string tolower [dict get $device $terminal]]
            dict lappend touches $net [list $terminal $device_name]
        }
    }

    set result {}
    foreach port $ports {
        set rail [string toupper $port]
        if {[dict exists $rails $rail]} {
            lassign [dict get $rails $rail] direction use
            set kind [expr {$use eq "POWER" ? "power" : "ground"}]
            lappend result [list $port $direction [list $use] "$kind rail $rail"]
            continue
        }
        set on [dict create d {} g {} s {} b {}]
        set key [string tolower $port]
        if {[dict exists $touches $key]} {
            foreach touch [dict get $touches $key] {
                lassign $touch terminal device_name
                dict lappend on $terminal $device_name
            }
        }
        set drains  [dict get $on d]
        set sources [dict get $on s]
        set gates   [dict get $on g]
        set bulks   [dict get $on b]
        if {[llength $drains] || [llength $sources]} {
            set evidence {}
            if {[llength $drains]} {
                lappend evidence "drains of [names $drains]"
            }
            if {[llength $sources]} {
                lappend evidence "sources of [names $sources]"
            }
            lappend result [list $port OUTPUT {SIGNAL ANALOG} [join $evidence " and "]]
        } elseif {[llength $gates]} {
            lappend result [list $port INPUT {SIGNAL ANALOG} "gates only, of [names $gates]"]
        } elseif {[llength $bulks]} {
            lappend result [list $port "" "" "only on bulk terminals, of [names $bulks]"]
        } else {
            lappend result [list $port "" "" "no device touches it"]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

# Tokens of a LEF file as {word line}. A quoted string is one token and '#'
# starts a comment.
proc pins::tokenize {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read LEF '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach word [regexp -all -inline {"[^"]*"|[^\s"]+|"} $line] {
            if {[string index $word 0] eq "#"} {
                break
            }
            if {$word eq "\""} {
                error "$path:$number: unclosed quote"
            }
            lappend result [list $word $number]
        }
    }
    return $result
}

proc pins::peek {} {
    variable tokens
    variable index
    return [lindex $tokens $index 0]
}

proc pins::line {} {
    variable tokens
    variable index
    variable where
    if {$index >= [llength $tokens]} {
        return "$where:end"
    }
    return "$where:[lindex $tokens $index 1]"
}

proc pins::at_end {} {
    variable tokens
    variable index
    return [expr {$index >= [llength $tokens]}]
}

proc pins::take {} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        error "[line]: the file ends inside a statement or block"
    }
    set word [lindex $tokens $index 0]
    incr index
    return $word
}

# Words of one statement up to its ';', which is taken but not returned. A
# block word before the ';' means that the ';' is missing.
proc pins::statement {} {
    set at [line]
    set words {}
    while 1 {
        if {[at_end]} {
            error "$at: statement '[join $words]' has no ';'"
        }
        set word [peek]
        if {$word in {MACRO PIN PORT OBS END}} {
            error "$at: statement '[join $words]' has no ';' before '$word'"
        }
        take
        if {$word eq ";"} {
            break
        }
        lappend words $word
    }
    check_form $words $at
    return $words
}

# Form of the statements that the check reads, as a pattern over the words
# joined by one space. DIRECTION and USE are read on their own.
proc pins::check_form {words at} {
    variable forms
    set head [lindex $words 0]
    set pattern ""
    if {[dict exists $forms $head]} {
        set pattern [dict get $forms $head]
    } elseif {[string match ANTENNA* $head]} {
        set pattern [dict get $forms ANTENNA]
    }
    if {$pattern eq ""} {
        return
    }
    set number {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -- "^[string map [list NUM $number] $pattern]\$" [join $words " "]]} {
        error "$at: cannot read '[join $words]'"
    }
}

# Geometry statements up to END, which is taken. Returns how many were read.
proc pins::geometry {block} {
    variable geometry_words
    set count 0
    while 1 {
        set at [line]
        set word [peek]
        if {[at_end]} {
            error "$at: $block has no END"
        }
        if {$word eq "END"} {
            take
            return $count
        }
        if {$word ni $geometry_words} {
            error "$at: unparsed statement '$word' in $block"
        }
        statement
        incr count
    }
}

# One PIN block after its name. Returns {direction use}; use is empty when
# the PIN states none.
proc pins::pin_block {name start} {
    variable pin_words
    variable directions
    variable uses
    set direction_list {}
    set use_list {}
    set ports 0
    while 1 {
        set at [line]
        if {[at_end]} {
            error "$start: PIN $name has no END"
        }
        set word [peek]
        if {$word eq "END"} {
            take
            if {[at_end] || [peek] ne $name} {
                error "$start: PIN $name has no END $name (found 'END [peek]' at $at)"
            }
            take
            break
        }
        if {$word eq "PORT"} {
            take
            if {![geometry "PORT of PIN $name"]} {
                error "$at: PORT of PIN $name has no geometry"
            }
            incr ports
            continue
        }
        if {$word in {PIN MACRO OBS}} {
            error "$start: PIN $name has no END (found '$word' at $at)"
        }
        if {$word ni $pin_words} {
            error "$at: unparsed statement '$word' in PIN $name"
        }
        set words [statement]
        switch -- $word {
            DIRECTION {
                set value [lrange $words 1 end]
                if {$value ni $directions} {
                    error "$at: unknown direction '[join $value]' of PIN $name"
                }
                lappend direction_list [join $value]
            }
            USE {
                set value [lrange $words 1 end]
                if {$value ni $uses} {
                    error "$at: unknown use '[join $value]' of PIN $name"
                }
                lappend use_list [join $value]
            }
        }
    }
    if {[llength $direction_list] != 1} {
        error "$start: PIN $name has [llength $direction_list] DIRECTION statements, not 1"
    }
    if {[llength $use_list] > 1} {
        error "$start: PIN $name has [llength $use_list] USE statements"
    }
    if {!$ports} {
        error "$start: PIN $name has no PORT"
    }
    return [list [lindex $direction_list 0] [lindex $use_list 0]]
}

# Pins of the one MACRO of a LEF file, which must be cell. Returns a dict
# name -> {direction use}, in the order of the file.
proc pins::read_lef {path cell} {
    variable tokens
    variable index
    variable where
    variable library_words
    set tokens [tokenize $path]
    set index 0
    set where $path

    # library header
    set pins [dict create]
    set macros 0
    while {![at_end]} {
        set at [line]
        set word [peek]
        if {$word eq "MACRO"} {
            take
            if {$macros} {
                error "$at: a second MACRO"
            }
            incr macros
            if {[at_end]} {
                error "$at: MACRO without a name"
            }
            set name [take]
            if {$name ne $cell} {
                error "$at: MACRO $name, not $cell"
            }
            set pins [macro_block $cell $at]
            continue
        }
        if {$word eq "END"} {
            take
            if {[at_end] || [peek] ne "LIBRARY"} {
                error "$at: unparsed END outside the MACRO"
            }
            take
            if {![at_end]} {
                error "[line]: text after END LIBRARY"
            }
            break
        }
        if {$word ni $library_words} {
            error "$at: unparsed statement '$word' outside the MACRO"
        }
        statement
    }
    if {!$macros} {
        error "no MACRO in '$path'"
    }
    return $pins
}

# Body of MACRO cell up to END cell.
proc pins::macro_block {cell start} {
    variable macro_words
    set pins [dict create]
    while 1 {
        set at [line]
        if {[at_end]} {
            error "$start: MACRO $cell has no END"
        }
        set word [peek]
        if {$word eq "END"} {
            take
            if {[at_end] || [peek] ne $cell} {
                error "$at: END [peek] inside MACRO $cell"
            }
            take
            return $pins
        }
        if {$word eq "PIN"} {
            take
            if {[at_end]} {
                error "$at: PIN without a name"
            }
            set name [take]
            if {[dict exists $pins $name]} {
                error "$at: PIN $name given twice"
            }
            dict set pins $name [pin_block $name $at]
            continue
        }
        if {$word eq "OBS"} {
            take
            geometry "OBS of MACRO $cell"
            continue
        }
        if {$word ni $macro_words} {
            error "$at: unparsed statement '$word' in MACRO $cell"
        }
        statement
    }
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Compares derived ports {port direction uses evidence} with LEF pins
# name -> {direction use}. Returns problem lines.
proc pins::compare {derived lef} {
    set problems {}
    set ports {}
    foreach entry $derived {
        lassign $entry port direction uses evidence
        lappend ports $port
        if {![dict exists $lef $port]} {
            lappend problems "pin $port: schematic port has no PIN in the LEF"
            continue
        }
        if {$direction eq ""} {
            lappend problems "pin $port: direction cannot be derived ($evidence)"
            continue
        }
        lassign [dict get $lef $port] lef_direction lef_use
        if {$lef_direction ne $direction} {
            lappend problems "pin $port: LEF says $lef_direction, schematic gives\
                $direction ($evidence)"
        }

        # a PIN without USE is a SIGNAL pin in LEF
        if {$lef_use eq ""} {
            set lef_use SIGNAL
        }
        if {$lef_use ni $uses} {
            lappend problems "pin $port: LEF says USE $lef_use, schematic gives\
                USE [join $uses { or }] ($evidence)"
        }
    }
    foreach name [dict keys $lef] {
        if {$name ni $ports} {
            lappend problems "pin $name: LEF PIN is no port of the schematic"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

# Compares the LEF at lef with subckt cell of the schematic. Every error
# becomes a problem line, so a comparison that cannot run fails.
proc pins::check_files {schematic lef cell root} {
    if {[catch {
        set derived [derive $schematic $cell $root]
        set pins [read_lef $lef $cell]
    } message]} {
        return [list [lindex [split $message \n] 0]]
    }
    return [compare $derived $pins]
}

# The LEF that the generator wrote under build/ against the cell's schematic.
proc pins::check {root cell} {
    set root [file normalize $root]
    return [check_files [file join $root cells $cell $cell.spice] \
                [file join $root build lef $cell.lef] $cell $root]
}
