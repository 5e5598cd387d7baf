# ==============================================================================
# test_layout_lib.tcl : pure-Tcl parts of the layout library
# ==============================================================================

source [file join $root lib layout.tcl]

# Magic's paint and box are not in tclsh; these stand-ins let the extent
# bookkeeping of layout::paint run.
namespace eval magic {}
if {![llength [info commands ::magic::paint]]} {
    proc ::magic::paint {args} {}
    proc ::box {args} {}
}

set cases [file join $root tests cases]
set spice [file join $root cells ltg_dcell ltg_dcell.spice]

# ------------------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------------------

testlib::test "layout reads every device of the delay cell" {
    set devices [schematic::devices $spice ltg_dcell]
    testlib::expect "count" [dict size $devices] 16
    testlib::expect "XMNS gate" [dict get $devices XMNS g] VBN
    testlib::expect "XMPS model" [dict get $devices XMPS model] sky130_fd_pr__pfet_g5v0d10v5
    foreach name [dict keys $devices] {
        testlib::expect "$name has w" [string is double -strict [dict get $devices $name w]] 1
        testlib::expect "$name has l" [string is double -strict [dict get $devices $name l]] 1
    }
}

testlib::test "layout reader takes each device as drawn, m fingers of w by l" {
    set devices [schematic::devices $spice ltg_dcell]
    testlib::expect "XMPS finger" [list [dict get $devices XMPS w] [dict get $devices XMPS l]] {1.0 2.0}
    testlib::expect "XMPS fingers" [dict get $devices XMPS m] 2
    testlib::expect "XMN1 fingers" [dict get $devices XMN1 m] 3
    set cases_fingers [file join $cases dcell_fingers.spice]
    set devices [schematic::devices $cases_fingers ltg_dcell]
    testlib::expect "stated" [dict get $devices XMPS m] 2
    testlib::expect "absent is one" [dict get $devices XMNS m] 1
}

testlib::test "layout reader refuses garbled finger counts, nf and mult" {
    set path [file join $cases dcell_fingers.spice]
    testlib::expect_error "half" {not a whole number of fingers} {schematic::devices $path half_finger}
    testlib::expect_error "zero" {not a whole number of fingers} {schematic::devices $path no_finger}
    testlib::expect_error "nf" {'nf' in} {schematic::devices $path with_nf}
    testlib::expect_error "mult" {'mult' in} {schematic::devices $path with_mult}
    testlib::expect_error "negative" {not a positive size} {schematic::devices $path negative_width}
}

testlib::test "layout reader refuses a missing file" {
    testlib::expect_error "missing" {cannot read} {
        schematic::devices [file join $cases no_such.spice] ltg_dcell
    }
}

testlib::test "layout reader refuses a device without w" {
    testlib::expect_error "no w" {no w= or l=} {
        schematic::devices [file join $cases dcell_no_w.spice] ltg_dcell
    }
}

testlib::test "layout reader refuses a cut device line" {
    testlib::expect_error "short" {short device line} {
        schematic::devices [file join $cases dcell_short_line.spice] ltg_dcell
    }
}

testlib::test "layout reader refuses a file without the subckt" {
    testlib::expect_error "other" {no subckt nokit_cell} {
        schematic::devices $spice nokit_cell
    }
}

# ------------------------------------------------------------------------------
# Diffusion chains
# ------------------------------------------------------------------------------

testlib::test "chains put a dummy at each end of a two-finger group" {
    set dummy {d VDDA g VDDA s VDDA w 1.0 l 2.0 nf 1}
    set islands [layout::chains [list \
        [dict merge $dummy {name DL}] \
        {name S d ptop g VBP s VDDA w 1.0 l 2.0 nf 2} \
        [dict merge $dummy {name DR}]]]
    testlib::expect "islands" [llength $islands] 1
    set nets {}
    foreach item [lindex $islands 0 1] {
        lappend nets [expr {[lindex $item 0] eq "gate" ? [lindex $item 1] : $item}]
    }
    testlib::expect "order" $nets {VDDA DL VDDA S ptop S VDDA DR VDDA}
}

testlib::test "chains start a new island for a one-finger group's far dummy" {
    set dummy {d VSS g VSS s VSS w 1.0 l 2.0 nf 1}
    set islands [layout::chains [list \
        [dict merge $dummy {name DL}] \
        {name S d nbot g VBN s VSS w 1.0 l 2.0 nf 1} \
        [dict merge $dummy {name DR}]]]
    testlib::expect "islands" [llength $islands] 2
    testlib::expect "second" [lindex $islands 1 1] {VSS {gate DR VSS 2.0 0} VSS}
}

# The NMOS row's power-down device, latch pair and matching load: OUTN and
# OUTP must each be one inner contact of the shared diffusion.
testlib::test "chains give OUTP and OUTN inner contacts in the power-down island" {
    set devices [schematic::devices $spice ltg_dcell]
    foreach {names want} {
        {XMNC XMN3 XMN4 XMND} {VSS XMNC OUTN XMN3 nbot XMN4 OUTP XMND VSS}
        {XMPC XMP4 XMP3 XMPD} {VDDA XMPC OUTP XMP4 ptop XMP3 OUTN XMPD VDDA}
    } {
        set list {}
        foreach name $names {
            lappend list [dict merge [dict get $devices $name] [list name $name nf 1]]
        }
        set islands [layout::chains $list]
        testlib::expect "islands of $names" [llength $islands] 1
        set nets {}
        foreach item [lindex $islands 0 1] {
            lappend nets [expr {[lindex $item 0] eq "gate" ? [lindex $item 1] : $item}]
        }
        testlib::expect "order of $names" $nets $want
    }
}

testlib::test "chains break where the finger width changes" {
    set islands [layout::chains {
        {name A d x g a s y w 1.0 l 0.5 nf 1}
        {name B d z g b s y w 0.42 l 1.0 nf 1}
    }]
    testlib::expect "islands" [llength $islands] 2
    testlib::expect "widths" [list [lindex $islands 0 0] [lindex $islands 1 0]] {1.0 0.42}
}

# ------------------------------------------------------------------------------
# Outline, pins and keep-out
# ------------------------------------------------------------------------------

set layout::tech [tech::read_lef]

testlib::test "outline snaps to whole sites and at least two rows" {
    testlib::expect "small" [lrange [layout::outline 1.0 1.0] 2 3] {3 2}
    testlib::expect "two rows" [lrange [layout::outline 0.46 5.44] 2 3] {1 2}
    testlib::expect "just past two rows" [lrange [layout::outline 0.46 5.445] 2 3] {1 3}
    testlib::expect "just past one site" [lrange [layout::outline 0.465 5.44] 2 3] {2 2}
    lassign [layout::outline 21.37 8.12] w h
    testlib::expect_near "width" $w 21.62 1e-9
    testlib::expect_near "height" $h 8.16 1e-9
}

testlib::test "pin check takes track centres and refuses 5 nm off" {
    set tech $layout::tech
    layout::pin_check $tech A metal1 0 3.50 4 3.64
    layout::pin_check $tech B metal2 0.16 0 0.30 4
    testlib::expect_error "met1 off" {off the met1 tracks} {
        layout::pin_check $tech A metal1 0 3.505 4 3.645
    }
    testlib::expect_error "met2 off" {off the met2 tracks} {
        layout::pin_check $tech B metal2 0.165 0 0.305 4
    }
    testlib::expect_error "li1" {pins go on metal1 or metal2} {
        layout::pin_check $tech C locali 0 3.50 4 3.64
    }
}

proc keepout_case {rects} {
    set layout::extents {}
    foreach rect $rects {
        layout::paint {*}$rect
    }
    layout::keepout_check 21.62 8.16
}

testlib::test "keep-out takes n-well at 1.0 um and refuses 0.995 um" {
    keepout_case {{nwell 1.0 4.0 20.62 7.16}}
    testlib::expect_error "left" {nwell .* within 1.0} {
        keepout_case {{nwell 0.995 4.0 20.62 7.16}}
    }
    testlib::expect_error "top" {nwell .* within 1.0} {
        keepout_case {{nwell 1.0 4.0 20.62 7.165}}
    }
}

testlib::test "keep-out grows HVI around thick-oxide diffusion" {
    keepout_case {{mvpsd 1.185 1.185 20.435 3.6}}
    testlib::expect_error "bottom" {HVI around mvpsd} {
        keepout_case {{mvpsd 1.185 1.18 20.435 3.6}}
    }
    testlib::expect_error "right" {HVI around mvndiff} {
        keepout_case {{mvndiff 2.0 2.0 20.44 3.0}}
    }
}

testlib::test "keep-out sees the outermost of two shapes in either order" {
    set inside {nwell 2.0 4.0 10.0 7.0}
    set outside {nwell 0.9 4.0 10.0 7.0}
    testlib::expect_error "outer last" {within 1.0} {keepout_case [list $inside $outside]}
    testlib::expect_error "outer first" {within 1.0} {keepout_case [list $outside $inside]}
}

testlib::test "LEF pin layers come from PIN blocks only" {
    set text "MACRO x\n  PIN A\n    PORT\n      LAYER met1 ;\n    END\n  END A\n\
              OBS\n      LAYER met3 ;\n  END\nEND x\n"
    testlib::expect "layers" [layout::lef_pin_layers $text] met1
    testlib::expect_error "no pins" {no pin layers} {
        layout::lef_pin_layers "MACRO x\n  OBS\n    LAYER li1 ;\n  END\nEND x\n"
    }
}
