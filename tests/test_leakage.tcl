# ==============================================================================
# test_leakage.tcl : leakage inventory and its table
# ==============================================================================

source [file join $root hand leakage.tcl]
source [file join $root hand leakage_table.tcl]

namespace eval leaktest {
    variable root  $::root
    variable cases [file join $::root tests cases leakage]
    variable n     sky130_fd_pr__nfet_g5v0d10v5
    variable p     sky130_fd_pr__pfet_g5v0d10v5
}

# one flattened device as fingers::schematic gives it
proc leaktest::device {name kind d g s l {w 1} {m 1}} {
    variable n
    variable p
    set model [expr {$kind eq "n" ? $n : $p}]
    set b [expr {$kind eq "n" ? "VSS" : "VDDA"}]
    return [dict create name $name model $model d $d g $g s $s b $b w $w l $l m $m \
                cell case local $name]
}

proc leaktest::names {devices} {
    set result {}
    foreach device $devices {
        lappend result [dict get $device local]
    }
    return [lsort $result]
}

# a table with one size of each kind, A
proc leaktest::table {} {
    variable n
    variable p
    return [dict create point {sf 125 3.6} \
                [list $n 1 0.5] {combined 2e-9 original 5e-9} \
                [list $n 1 0.8] {combined 2e-10 original 2e-10} \
                [list $p 1 0.5] {combined 1e-11 original 1e-11} \
                [list $p 1 0.8] {combined 4e-12 original 4e-12}]
}

proc leaktest::write {name text} {
    set dir [file join $leaktest::root build tests leakage]
    file mkdir $dir
    set path [file join $dir $name]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

testlib::test "leakage table: the committed table reads and lists every drawn finger" {
    set table [leakage::read_table [file join $root hand leakage_table.txt]]
    testlib::expect "point" [dict get $table point] {sf 125 3.6}
    foreach size [leaktable::sizes $root [leaktable::cells $root]] {
        if {![dict exists $table $size]} {
            error "no row for $size"
        }
    }
}

testlib::test "leakage table: missing, garbled, doubled and pointless tables fail" {
    testlib::expect_error "missing" {no table} {
        leakage::read_table [file join $root tests cases leakage nokit_table.txt]
    }
    set good "point sf 125 3.6\n$leaktest::n 1 0.5 2e-9 5e-9\n"
    testlib::expect "good" [dict size [leakage::read_table [leaktest::write good.txt $good]]] 2
    foreach {name text pattern} [list \
        short.txt    "point sf 125 3.6\n$leaktest::n 1 0.5 2e-9\n"          {unparsed line} \
        text.txt     "point sf 125 3.6\n$leaktest::n 1 0.5 2e-9 many\n"     {not a positive number} \
        zero.txt     "point sf 125 3.6\n$leaktest::n 1 0.5 0 5e-9\n"        {not a positive number} \
        size.txt     "point sf 125 3.6\n$leaktest::n one 0.5 2e-9 5e-9\n"   {not a number} \
        twice.txt    "point sf 125 3.6\n$leaktest::n 1 0.5 2e-9 5e-9\n$leaktest::n 1.0 0.50 2e-9 5e-9\n" {listed twice} \
        nopoint.txt  "$leaktest::n 1 0.5 2e-9 5e-9\n"                        {no point line} \
        badpoint.txt "point sf 125\n$leaktest::n 1 0.5 2e-9 5e-9\n"          {garbled point line}] {
        testlib::expect_error $name $pattern {leakage::read_table [leaktest::write $name $text]}
    }
}

testlib::test "leakage table: a size missing from the table fails" {
    set device [leaktest::device XN1 n a b c 0.6]
    testlib::expect_error "missing size" {no off current for} {
        leakage::off_current [leaktest::table] $device combined
    }
    set device [leaktest::device XN1 n a b c 0.5 1 3]
    testlib::expect_near "m fingers" [leakage::off_current [leaktest::table] $device original] 1.5e-8 1e-20
}

testlib::test "leakage table: the combined column matches a new run at one size" {
    set size [list $leaktest::n 1 0.5]
    set dir [file join $root build tests leakage table_run]
    set fresh [lindex [leaktable::measure combined [list $size] $dir] 0]
    set table [leakage::read_table [file join $root hand leakage_table.txt]]
    testlib::expect_near "1/0.5 nfet" [expr {$fresh / [dict get $table $size combined]}] 1.0 0.01
}

# ------------------------------------------------------------------------------
# Largest flow
# ------------------------------------------------------------------------------

testlib::test "leakage flow: parallel paths add, a stack takes its weaker device" {
    testlib::expect_near "parallel" [leakage::max_flow {{SOURCE SINK 2.0} {SINK SOURCE 3.0}}] 5.0 1e-12
    testlib::expect_near "stack, weak below" \
        [leakage::max_flow {{SOURCE mid 4.0} {mid SINK 1.0}}] 1.0 1e-12
    testlib::expect_near "stack, weak above" \
        [leakage::max_flow {{SOURCE mid 1.0} {mid SINK 4.0}}] 1.0 1e-12
    testlib::expect_near "no path" [leakage::max_flow {{SOURCE mid 1.0} {other SINK 4.0}}] 0.0 1e-12
    testlib::expect_near "bridge" \
        [leakage::max_flow {{SOURCE a 3.0} {SOURCE b 1.0} {a b 5.0} {a SINK 1.0} {b SINK 3.0}}] 4.0 1e-12
}

# ------------------------------------------------------------------------------
# Findings
# ------------------------------------------------------------------------------

# an inverter whose input is high in power-down: its PMOS holds VDDA off
proc leaktest::inverter {lp} {
    return [list [leaktest::device XP p OUT IN VDDA $lp] [leaktest::device XN n OUT IN VSS 0.5]]
}
set leaktest::inverter_states {pd {IN H} run {IN S}}

testlib::test "leakage rule: a device just under 0.8 um fails, one at 0.8 um passes" {
    set found [leakage::findings [leaktest::inverter 0.79] $leaktest::inverter_states]
    testlib::expect "0.79 holding" [leaktest::names [dict get $found holding]] XP
    testlib::expect "0.79 short" [leaktest::names [dict get $found pd_short]] XP
    set found [leakage::findings [leaktest::inverter 0.8] $leaktest::inverter_states]
    testlib::expect "0.8 holding" [leaktest::names [dict get $found holding]] XP
    testlib::expect "0.8 short" [leaktest::names [dict get $found pd_short]] {}
}

testlib::test "leakage rule: a long device in series guards a short one, either order" {
    set states {pd {PD H} run {PD L}}
    foreach {order top bottom} {long_above 0.8 0.5 long_below 0.5 0.8} {
        set devices [list [leaktest::device XA n VDDA PDB mid $top] \
                          [leaktest::device XB n mid PDB VSS $bottom] \
                          [leaktest::device XI p PDB PD VDDA 2] \
                          [leaktest::device XJ n PDB PD VSS 2]]
        set found [leakage::findings $devices $states]
        testlib::expect "$order holding" [leaktest::names [dict get $found holding]] {XA XB XI}
        testlib::expect "$order short" [leaktest::names [dict get $found pd_short]] {}
        set current [leakage::currents $found [dict create point {sf 125 3.6} \
            [list $leaktest::n 1 0.5] {combined 2e-9 original 5e-9} \
            [list $leaktest::n 1 0.8] {combined 2e-10 original 3e-10} \
            [list $leaktest::n 1 2] {combined 1e-11 original 1e-11} \
            [list $leaktest::p 1 2] {combined 1e-12 original 1e-12}]]
        testlib::expect_near "$order stack" [dict get $current pd combined] 2.01e-10 1e-16
    }
    set devices [list [leaktest::device XA n VDDA PDB mid 0.5] \
                      [leaktest::device XB n mid PDB VSS 0.5] \
                      [leaktest::device XI p PDB PD VDDA 2] \
                      [leaktest::device XJ n PDB PD VSS 2]]
    set found [leakage::findings $devices $states]
    testlib::expect "both short" [leaktest::names [dict get $found pd_short]] {XA XB}
}

testlib::test "leakage rule: a short device held off while running leaks into a live net" {
    set states {pd {EN L IN L} run {EN H IN S}}
    set devices [list [leaktest::device XC p OUT EN VDDA 0.79] \
                      [leaktest::device XS n OUT IN VSS 2]]
    set found [leakage::findings $devices $states]
    testlib::expect "held" [leaktest::names [dict get $found held]] XC
    testlib::expect "short" [leaktest::names [dict get $found run_short]] XC
    set devices [list [leaktest::device XC p mid EN VDDA 0.5] \
                      [leaktest::device XD p OUT EN mid 0.8] \
                      [leaktest::device XS n OUT IN VSS 2]]
    set found [leakage::findings $devices $states]
    testlib::expect "guarded" [leaktest::names [dict get $found run_short]] {}
}

testlib::test "leakage rule: an unknown gate, joined rails and a bias line on a channel fail" {
    testlib::expect_error "unknown" {gates left unknown in power-down: XN} {
        leakage::findings [list [leaktest::device XN n OUT FLOAT VSS 0.8]] {pd {} run {}}
    }
    testlib::expect_error "joined" {joins VDDA and VSS} {
        leakage::findings [list [leaktest::device XP p OUT IN VDDA 0.8] \
                                [leaktest::device XN n OUT IN2 VSS 0.8]] {pd {IN L IN2 H} run {}}
    }
    testlib::expect_error "bias" {bias or signal line VB on its channel} {
        leakage::findings [list [leaktest::device XN n VB VB VSS 0.8]] {pd {VB B} run {VB B}}
    }
    testlib::expect_error "no state" {no power-down state for cell nokit_cell} {
        leakage::inventory $root nokit_cell
    }
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

testlib::test "leakage pending: a finding needs its row, and a row its finding" {
    testlib::expect "matched" [leakage::judge {plan:leakage:a:X} {plan:leakage:a:X}] {}
    testlib::expect "no row" [llength [leakage::judge {plan:leakage:a:X plan:leakage:a:Y} {plan:leakage:a:X}]] 1
    testlib::expect "stale row" [llength [leakage::judge {plan:leakage:a:X} {plan:leakage:a:X plan:leakage:a:Y}]] 1
    testlib::expect_error "no list" {no pending list} {
        leakage::pending_rows [file join $root tests cases leakage nokit_pending]
    }
}

# ------------------------------------------------------------------------------
# Landed cells
# ------------------------------------------------------------------------------

testlib::test "leakage inventory: ltg_dcell holds VDDA off with its main inverters" {
    set found [leakage::inventory $root ltg_dcell]
    testlib::expect "holding" [leaktest::names [dict get $found holding]] {XMN2 XMN4 XMND XMP1 XMP3 XMPD}
    testlib::expect "short" [leaktest::names [dict get $found pd_short]] {XMN2 XMP1}
    testlib::expect "held while running" [leaktest::names [dict get $found held]] {XMNC XMND XMPC XMPD}
    testlib::expect "running short" [leaktest::names [dict get $found run_short]] {}
}

testlib::test "leakage inventory: the committed design passes with its pending rows" {
    set status [catch {exec tclsh [file join $root hand leakage.tcl]} output]
    testlib::expect "status" $status 0
    if {![regexp {ltg_ring\s+240\s+([0-9.]+)\s+([0-9.]+)} $output -> combined original]} {
        error "no ltg_ring line in '$output'"
    }
    testlib::expect_near "ring combined nA" $combined 117.4 1.0
    testlib::expect_near "ring original nA" $original 261.2 2.0
}

# The draw's change: the four power-down devices at L = 0.5 um in a copy.
testlib::test "leakage inventory: the shortened power-down devices fail" {
    set copy [file join $root build tests leakage pd_short]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root cells] [file join $copy cells]
    set patch [file join $root tests faults dcell_pd_short.patch]
    exec patch -d $copy -p1 -s < $patch
    set status [catch {exec tclsh [file join $root hand leakage.tcl] -root $copy \
                           -pending [file join $root signoff pending]} output]
    testlib::expect "status" $status 1
    foreach device {XMPC XMNC XMPD XMND} {
        if {![regexp "plan:leakage:ltg_dcell:$device: short device" $output]} {
            error "no finding for $device in '$output'"
        }
    }
    set found [leakage::inventory $copy ltg_dcell]
    testlib::expect "running short" [leaktest::names [dict get $found run_short]] {XMNC XMND XMPC XMPD}
}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# the ring bench's power-down figure at sf, 125 C and 3.6 V, from the last
# sign-off run
proc leaktest::bench_ipd {} {
    set path [file join $leaktest::root build signoff lovtherm spec values.csv]
    if {![file exists $path]} {
        error "no sign-off values $path; run signoff first"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    foreach line [split $text \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "ring_powerdown_current_high" && [lindex $fields 1] eq "sf temp=125"} {
            return [lindex $fields 2]
        }
    }
    error "no ring_powerdown_current_high at sf temp=125 in $path"
}

testlib::test "leakage inventory: ltg_ring within 10% of the ring bench at sf, 125 C, 3.6 V" {
    set table [leakage::read_table [file join $root hand leakage_table.txt]]
    set current [leakage::currents [leakage::inventory $root ltg_ring] $table]
    set hand [expr {[dict get $current pd combined] * 1e9}]
    testlib::expect_near "hand over bench" [expr {$hand / [leaktest::bench_ipd]}] 1.0 0.10
}

# an operating point of the extracted ring in power-down, as the ring bench
# sets it, in the kit's original models
testlib::test "leakage inventory: ltg_ring within 10% of the extracted ring in the original models" {
    source [file join $root benches ring.tcl]
    set netlist [file join $root build signoff lovtherm netlists ltg_ring.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; run signoff first"
    }
    set fd [open $netlist]
    set ports [ringbench::ports [read $fd] ltg_ring]
    close $fd
    set lines [list "* leakage check : ltg_ring power-down current, original models" \
                   [leaktable::header original sf] ".include $netlist" ".temp 125" ""]
    lappend lines {*}[ring::supplies [file join $root cells ltg_dcell ltg_dcell.spice] 3.6 1u]
    lappend lines "xdut [join [ringbench::nodes $ports]] ltg_ring" ""
    lappend lines ".control" "  op" "  let ipd = -vdda#branch" "  echo \"ipd = \$&ipd\"" ".endc" ".end"
    set log [spice::run [join $lines \n] [file join $root build tests leakage original_op]]
    set values [spice::values $log]
    if {![dict exists $values ipd]} {
        error "no ipd in the run"
    }
    set table [leakage::read_table [file join $root hand leakage_table.txt]]
    set current [leakage::currents [leakage::inventory $root ltg_ring] $table]
    testlib::expect_near "hand over op" \
        [expr {[dict get $current pd original] / [dict get $values ipd]}] 1.0 0.10
}

# The held-off devices of ltg_dcell while running, each with the full supply
# across it: OUTP at VDDA and OUTN at 0 V for XMND and XMPD, then the other
# way for XMPC and XMNC, enables on and the bias lines near their levels.
testlib::test "leakage inventory: ltg_dcell running figure within 10% of its devices in an operating point" {
    set netlist [file join $root cells ltg_dcell ltg_dcell.spice]
    set lines [list "* leakage check : held-off devices of ltg_dcell while running" \
                   [spice::header sf] ".include $netlist" ".temp 125" "" \
                   "vdda vdda 0 3.6" "ven en 0 3.6" "venb enb 0 0" "vbn vbn 0 0.84" "vbp vbp 0 2.49" \
                   "vinp inp 0 0" "vinn inn 0 3.6" "voutp outp 0 3.6" "voutn outn 0 0" \
                   "xdut inp inn outp outn vbn vbp en enb vdda 0 ltg_dcell" "" ".control"]
    foreach {outp outn devices} {3.6 0 {xmnd xmpd} 0 3.6 {xmnc xmpc}} {
        lappend lines "  alter voutp dc=$outp" "  alter voutn dc=$outn" "  op"
        foreach device $devices {
            set kind [expr {[string match xmp* $device] ? "pfet" : "nfet"}]
            lappend lines "  let i_$device = abs(@m.xdut.$device.msky130_fd_pr__${kind}_g5v0d10v5\[id\])"
            lappend lines "  echo \"i_$device = \$&i_$device\""
        }
    }
    lappend lines ".endc" ".end"
    set values [spice::values [spice::run [join $lines \n] \
                                   [file join $root build tests leakage running_op]]]
    set sum 0.0
    foreach device {xmnd xmpd xmnc xmpc} {
        if {![dict exists $values i_$device]} {
            error "no current of $device in the run"
        }
        set sum [expr {$sum + [dict get $values i_$device]}]
    }
    set table [leakage::read_table [file join $root hand leakage_table.txt]]
    set current [leakage::currents [leakage::inventory $root ltg_dcell] $table]
    testlib::expect_near "hand over op" [expr {[dict get $current run combined] / $sum}] 1.0 0.10
}
