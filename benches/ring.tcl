# ==============================================================================
# ring.tcl : ltg_ring frequency, supply current, start-up and release bench
# ==============================================================================
#
# Run by signoff as a command bench, once a corner and temperature:
#   tclsh benches/ring.tcl
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and
# SIGNOFF_VDD set. Prints "name = value" figures for each starving current,
# the power-down current, and the release from power-down after a
# three-wavefront start.

namespace eval ringbench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # starving currents (uA) and the frequency per uA that sets each run's
    # length; a ring slower than that is run again for three times as long
    variable currents {1 2 4}
    variable fguess   0.8e6

    # rises of stage 1 skipped, then measured
    variable skip  2
    variable count 1

    # Against reltol 1e-5, reltol 1e-3 moved the tiled ring's phase spacing
    # at ff, 125 C and 4 uA by 0.082 step, a third of its limit, and 1e-4 by
    # 0.017 step and its frequency by 0.3%, at 18% more run time.
    variable options ".option reltol=1e-4 klu"

    # power-down current: second supply of the operating point
    variable vdd_high 3.6

    # release: starving current (uA); the three-wavefront start runs for
    # this many of its own periods at the guessed frequency before
    # power-down; rises of stage 1 after the release skipped, then measured
    variable release_ua      2
    variable three_periods   2.5
    variable release_skip    1
}
source [file join $ringbench::root lib spice.tcl]
source [file join $ringbench::root lib schematic.tcl]
source [file join $ringbench::root hand ring.tcl]
source [file join $ringbench::root benches ring_deck.tcl]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Ports of a subckt in a netlist text, in order.
proc ringbench::ports {text cell} {
    set lines [split [string map {"\n+" " "} $text] \n]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "ringbench::ports: no subckt $cell in the netlist"
}

# Wiring capacitance on the ring's output nodes, in fF: every capacitor of
# the subckt with a terminal on a phase port P1..PN or N1..NN, counted once
# for each such terminal. A value that does not parse is an error, and so
# is a netlist with no such capacitor.
proc ringbench::output_wiring {text cell} {
    set inside 0
    set total 0.0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $words] < 4 ||
            ![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([afpn]?)f?$} [lindex $words 3] -> value unit]} {
            error "ringbench::output_wiring: garbled capacitor '$line'"
        }
        set farad [expr {$value * [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9} [string tolower $unit]]}]
        foreach node [lrange $words 1 2] {
            if {[regexp {^[PN]\d+$} $node]} {
                set total [expr {$total + $farad}]
                incr found
            }
        }
    }
    if {!$found} {
        error "ringbench::output_wiring: no capacitor on the output nodes of $cell"
    }
    return [expr {$total * 1e15}]
}

# Stage count from the phase ports P1..PN and N1..NN.
proc ringbench::stages {ports} {
    set n 0
    while {"P[expr {$n + 1}]" in $ports && "N[expr {$n + 1}]" in $ports} {
        incr n
    }
    if {$n < 3 || $n % 2 == 0} {
        error "ringbench::stages: phase ports give $n stages, an odd count of at least 3 is needed"
    }
    foreach port $ports {
        if {[regexp {^[PN](\d+)$} $port -> k] && $k > $n} {
            error "ringbench::stages: port $port beyond stage $n"
        }
    }
    foreach port {VBN VBP EN ENB VDDA VSS} {
        if {$port ni $ports} {
            error "ringbench::stages: no port $port"
        }
    }
    return $n
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Node names of the subckt's ports in the bench.
proc ringbench::nodes {ports} {
    set map {}
    foreach port $ports {
        if {[regexp {^[PN]\d+$} $port]} {
            lappend map [string tolower $port]
        } else {
            lappend map [dict get {VBN vbn VBP vbp EN en ENB enb VDDA vdda VSS 0} $port]
        }
    }
    return $map
}

# Lines that measure the first rise of every stage after stage 1's rise at
# ta, echoed as "raw TAG sK".
proc ringbench::stage_rises {tag n} {
    set lines {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend lines "  let t$k = -1"
        lappend lines "  let vd$k = v(p$k) - v(n$k)"
        lappend lines "  if ta > 0"
        lappend lines "    meas tran t$k when vd$k=0 rise=1 td=\$&ta"
        lappend lines "  end"
        lappend lines "  echo \"raw $tag s$k \$&t$k\""
    }
    return $lines
}

# Every node starts at 0 V with the supplies on (uic) and the enables in
# power-down, which is released at ring::release, so each point is also a
# start-up from that state. The operating point in power-down gives the
# VDDA current at the bench's supply and at vdd_high. At vdd_high the bias
# supply and ENB rise with VDDA, as the lifted enable does in the macro: an
# ENB left 0.3 V under VDDA opens the PMOS enable switches and reads about
# four times the power-down current at fs.
proc ringbench::deck {header netlist cell ports vdd temp} {
    variable currents
    variable fguess
    variable skip
    variable count
    variable options
    variable vdd_high
    variable root
    set n [stages $ports]
    set release $ring::release

    set lines {}
    lappend lines "* ring bench : $cell frequency, supply current and start-up"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines {*}[ring::supplies [file join $root cells ltg_dcell ltg_dcell.spice] \
                          $vdd [lindex $currents 0]u]
    lappend lines "xdut [join [nodes $ports]] $cell"
    lappend lines ""
    lappend lines $options
    lappend lines ""
    lappend lines ".control"
    lappend lines "  set noaskquit"
    lappend lines "  op"
    lappend lines "  let ipd = -vdda#branch"
    lappend lines "  echo \"raw pd ipd \$&ipd\""
    lappend lines "  destroy all"
    foreach source {vdda vddb venb} {
        lappend lines "  alter $source dc=$vdd_high"
    }
    lappend lines "  op"
    lappend lines "  let ipd = -vdda#branch"
    lappend lines "  echo \"raw pd ipd_high \$&ipd\""
    lappend lines "  destroy all"
    foreach source {vdda vddb venb} {
        lappend lines "  alter $source dc=$vdd"
    }
    foreach ua $currents {
        set tstop [expr {$release + ($skip + $count) / ($fguess * $ua)}]
        set tag "${ua}ua"
        lappend lines "  alter ibias dc=${ua}u"
        foreach attempt {1 2} {
            if {$attempt == 2} {
                set tstop [expr {$release + 3 * ($tstop - $release)}]
                lappend lines "  if tb <= ta"
            }
            lappend lines "  tran 1n $tstop 0 4n uic"
            lappend lines "  let vd1 = v(p1) - v(n1)"
            lappend lines "  let ta = -1"
            lappend lines "  let tb = -1"
            lappend lines "  meas tran ta when vd1=0 rise=$skip td=$release"
            lappend lines "  meas tran tb when vd1=0 rise=[expr {$skip + $count}] td=$release"
            if {$attempt == 2} {
                lappend lines "  end"
            }
        }
        lappend lines "  let iavg = 0"
        lappend lines "  if tb > ta"
        lappend lines "    if ta > 0"
        lappend lines "      meas tran iavg avg i(vdda) from=\$&ta to=\$&tb"
        lappend lines "    end"
        lappend lines "  end"
        lappend lines "  if tb <= ta"
        lappend lines "    meas tran iavg avg i(vdda) from=[expr {$tstop / 2}] to=$tstop"
        lappend lines "  end"
        lappend lines "  echo \"raw $tag ta \$&ta\""
        lappend lines "  echo \"raw $tag tb \$&tb\""
        lappend lines "  echo \"raw $tag iavg \$&iavg\""
        # first rise of every stage after stage 1's measured rise
        lappend lines {*}[stage_rises $tag $n]
        lappend lines "  destroy all"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# Times of the release run: {pd_from release tstop}. The three-wavefront
# start runs three_periods of its own period at the guessed frequency, the
# power-down lasts ring::release, and the run ends half a guessed period
# after the last measured rise.
proc ringbench::release_times {} {
    variable fguess
    variable release_ua
    variable three_periods
    variable release_skip
    set f1 [expr {$fguess * $release_ua}]
    set pd_from [expr {$three_periods / (3.0 * $f1)}]
    set release [expr {$pd_from + $ring::release}]
    set tstop [expr {$release + ($release_skip + 1 + 0.5) / $f1}]
    return [list $pd_from $release $tstop]
}

# The release run: three wavefronts stand in the ring at the start (stages
# 1 to N/3 high, the next third low, the rest high, each stage's OUTP and
# OUTN at the rails), the ring runs enabled, enters power-down, and is
# released. Stage 1's first two rises give the frequency before power-down,
# every output is read just before the release, and the rises after the
# release give the frequency, wavefront count and phases.
proc ringbench::release_deck {header netlist cell ports vdd temp} {
    variable release_ua
    variable release_skip
    variable options
    variable root
    set n [stages $ports]
    lassign [release_times] pd_from release tstop
    set third [expr {$n / 3}]

    set lines {}
    lappend lines "* ring bench : $cell release from power-down after a three-wavefront start"
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ".temp $temp"
    lappend lines ""
    lappend lines {*}[ring::supplies [file join $root cells ltg_dcell ltg_dcell.spice] \
                          $vdd ${release_ua}u $release $pd_from]
    lappend lines "xdut [join [nodes $ports]] $cell"
    lappend lines ""
    set ic {}
    for {set k 1} {$k <= $n} {incr k} {
        set high [expr {$k <= $third || $k > 2 * $third}]
        lappend ic "v(p$k)=[expr {$high ? $vdd : 0}]" "v(n$k)=[expr {$high ? 0 : $vdd}]"
    }
    lappend lines "* three wavefronts: stages 1-$third high, [expr {$third + 1}]-[expr {2 * $third}] low, the rest high"
    lappend lines ".ic [join $ic]"
    lappend lines ""
    lappend lines $options
    lappend lines ""
    lappend lines ".control"
    lappend lines "  set noaskquit"
    lappend lines "  tran 1n $tstop 0 4n"
    lappend lines "  let vd1 = v(p1) - v(n1)"
    foreach {name rise} {w1 1 w2 2} {
        lappend lines "  let $name = -1"
        lappend lines "  meas tran $name when vd1=0 rise=$rise"
        lappend lines "  echo \"raw rel $name \$&$name\""
    }
    set before [expr {$release - 1e-9}]
    for {set k 1} {$k <= $n} {incr k} {
        foreach side {p n} {
            lappend lines "  meas tran v$side$k find v($side$k) at=$before"
            lappend lines "  echo \"raw rel $side$k \$&v$side$k\""
        }
    }
    lappend lines "  let ta = -1"
    lappend lines "  let tb = -1"
    lappend lines "  meas tran ta when vd1=0 rise=$release_skip td=$release"
    lappend lines "  meas tran tb when vd1=0 rise=[expr {$release_skip + 1}] td=$release"
    lappend lines "  echo \"raw rel ta \$&ta\""
    lappend lines "  echo \"raw rel tb \$&tb\""
    # figures takes a mean supply current; the release run reports none
    lappend lines "  echo \"raw rel iavg 0\""
    lappend lines {*}[stage_rises rel $n]
    lappend lines "  destroy all"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Reads the lines "raw TAG KEY VALUE" of a log into a dict TAG -> KEY ->
# value. A raw line that does not parse is an error.
proc ringbench::raw_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*raw\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "ringbench::raw: garbled line '$line'"
        }
        lassign $words - tag key value
        dict set result $tag $key $value
    }
    return $result
}

# The raw values of a ring bench log; a missing key is an error. The main
# run's log (kind main) holds every current and the power-down current, the
# release run's log (kind release) the tag rel.
proc ringbench::raw {text stages {kind main}} {
    variable currents
    set result [raw_lines $text]
    set rises {ta tb iavg}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend rises s$k
    }
    if {$kind eq "main"} {
        set needed [list pd {ipd ipd_high}]
        foreach ua $currents {
            lappend needed ${ua}ua $rises
        }
    } elseif {$kind eq "release"} {
        set keys [concat {w1 w2} $rises]
        for {set k 1} {$k <= $stages} {incr k} {
            lappend keys p$k n$k
        }
        set needed [list rel $keys]
    } else {
        error "ringbench::raw: unknown kind '$kind'"
    }
    foreach {tag keys} $needed {
        foreach key $keys {
            if {![dict exists $result $tag $key]} {
                error "ringbench::raw: no $key for $tag in the log"
            }
        }
    }
    return $result
}

# Figures of one current from its raw values:
#   f_mhz     frequency of stage 1 over the measured rises, 0 when stalled
#   i_ua      mean VDDA current over those periods
#   modes     wavefronts running round the ring, 2 N t_d f rounded, 0 when stalled
#   phase     largest departure of a stage's rise from its place among the
#             2N even phases, in phase steps
proc ringbench::figures {values stages} {
    variable count
    set ta [dict get $values ta]
    set tb [dict get $values tb]
    set i_ua [expr {-[dict get $values iavg] * 1e6}]
    if {$ta <= 0 || $tb <= $ta} {
        return [dict create f_mhz 0 i_ua $i_ua modes 0 phase 0]
    }
    set period [expr {($tb - $ta) / $count}]
    set offsets {}
    for {set k 1} {$k <= $stages} {incr k} {
        set t [dict get $values s$k]
        if {$t <= 0} {
            return [dict create f_mhz 0 i_ua $i_ua modes 0 phase 0]
        }
        lappend offsets [expr {fmod($t - $ta, $period)}]
    }
    set sum 0.0
    for {set k 1} {$k < $stages} {incr k} {
        set step [expr {[lindex $offsets $k] - [lindex $offsets [expr {$k - 1}]]}]
        if {$step < 0} {
            set step [expr {$step + $period}]
        }
        set sum [expr {$sum + $step}]
    }
    set delay [expr {$sum / ($stages - 1)}]
    set modes [expr {int(round(2.0 * $stages * $delay / $period))}]
    set slot [expr {$period / (2.0 * $stages)}]
    set phase 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set error [expr {[lindex $offsets $k] - $k * $slot}]
        set error [expr {$error - $period * round($error / $period)}]
        set phase [expr {max($phase, abs($error) / $slot)}]
    }
    return [dict create f_mhz [expr {1e-6 / $period}] i_ua $i_ua modes $modes phase $phase]
}

# Figures of the release run from its raw values (tag rel), the hand
# fundamental f_hand (MHz) and the supply vdd:
#   f_mhz, modes, phase   as figures gives them for the rises after release
#   before_mhz            frequency of the three-wavefront start before
#                         power-down, 0 when it made no two rises before
#                         pd_from, the start of power-down
#   ratio, before_ratio   those frequencies over f_hand
#   state_v               largest departure of an output from its power-down
#                         level (OUTP at vdd, OUTN at 0) just before release
proc ringbench::release_figures {values stages f_hand vdd {pd_from Inf}} {
    if {![string is double -strict $f_hand] || $f_hand <= 0} {
        error "ringbench::release_figures: hand fundamental '$f_hand' must be positive"
    }
    set fig [figures $values $stages]
    set w1 [dict get $values w1]
    set w2 [dict get $values w2]
    set before [expr {$w1 > 0 && $w2 > $w1 && $w2 < $pd_from ? 1e-6 / ($w2 - $w1) : 0.0}]
    set state 0.0
    for {set k 1} {$k <= $stages} {incr k} {
        set state [expr {max($state, abs([dict get $values p$k] - $vdd), abs([dict get $values n$k]))}]
    }
    return [dict create f_mhz [dict get $fig f_mhz] modes [dict get $fig modes] \
                phase [dict get $fig phase] before_mhz $before \
                ratio [expr {[dict get $fig f_mhz] / $f_hand}] \
                before_ratio [expr {$before / $f_hand}] state_v $state]
}

# Lines "name = value" for every current and the power-down current, and,
# when rel holds the release run's figures, for the release.
proc ringbench::report {raw stages {rel ""} {f_hand ""}} {
    variable currents
    set lines {}
    foreach ua $currents {
        set fig [figures [dict get $raw ${ua}ua] $stages]
        lappend lines [format "f_%sua_mhz = %.5f" $ua [dict get $fig f_mhz]]
        lappend lines [format "i_%sua_ua = %.4f" $ua [dict get $fig i_ua]]
        lappend lines [format "modes_%sua = %d" $ua [dict get $fig modes]]
        lappend lines [format "phase_%sua = %.4f" $ua [dict get $fig phase]]
    }
    lappend lines [format "ipd_na = %.4f" [expr {[dict get $raw pd ipd] * 1e9}]]
    lappend lines [format "ipd_high_na = %.4f" [expr {[dict get $raw pd ipd_high] * 1e9}]]
    if {$rel ne ""} {
        lappend lines [format "f_hand_mhz = %.5f" $f_hand]
        lappend lines [format "release_before_mhz = %.5f" [dict get $rel before_mhz]]
        lappend lines [format "release_before_ratio = %.4f" [dict get $rel before_ratio]]
        lappend lines [format "release_state_v = %.5f" [dict get $rel state_v]]
        lappend lines [format "f_release_mhz = %.5f" [dict get $rel f_mhz]]
        lappend lines [format "release_ratio = %.4f" [dict get $rel ratio]]
        lappend lines [format "modes_release = %d" [dict get $rel modes]]
    }
    return [join $lines \n]
}

# Hand fundamental of the netlist's ring at the release current, MHz: the
# cell's own load from its schematic and the extracted wiring of the output
# nodes shared among them.
proc ringbench::hand_fundamental {text cell stages} {
    variable release_ua
    variable root
    set devices [schematic::devices [file join $root cells ltg_dcell ltg_dcell.spice] ltg_dcell]
    set wire [hand::wire_per_node $stages [output_wiring $text $cell]]
    return [expr {[hand::cell_freq $stages [expr {$release_ua * 1e-6}] $devices $wire] / 1e6}]
}

# One figure of a sign-off run's spec/values.csv: the value of row at
# where ("CORNER temp=TEMP"), printed in unit on the layout netlist. A missing
# file or header, a garbled line, another unit or netlist, and a row found
# other than once are errors.
proc ringbench::signoff_value {path row where unit} {
    if {![file readable $path]} {
        error "cannot read $path (run signoff first)"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header '[lindex $lines 0]' in $path"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5} {
            error "garbled line '$line' in $path"
        }
        lassign $fields name place value figure_unit netlist
        if {$name ne $row || $place ne $where} {
            continue
        }
        if {![string is double -strict $value] || $figure_unit ne $unit || $netlist ne "layout"} {
            error "$row at $where is '$value $figure_unit' on the '$netlist' netlist"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "[llength $found] values of $row at $where in $path"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc ringbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ring bench: $name is not set"
    }
    return $::env($name)
}

proc ringbench::main {} {
    set header  [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir     [env SIGNOFF_DIR]
    set temp    [env SIGNOFF_TEMP]
    set vdd     [env SIGNOFF_VDD]
    set cell    [expr {[info exists ::env(RING_CELL)] ? $::env(RING_CELL) : "ltg_ring"}]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "ring bench: cannot read $path"
        }
    }
    set fd [open $netlist]
    set text [read $fd]
    close $fd
    set ports [ports $text $cell]
    set stages [stages $ports]
    set f_hand [hand_fundamental $text $cell $stages]
    set started [clock milliseconds]
    set log [spice::run [deck $header $netlist $cell $ports $vdd $temp] [file join $dir ngspice]]
    set main [raw $log $stages]
    set log [spice::run [release_deck $header $netlist $cell $ports $vdd $temp] \
                 [file join $dir ngspice_release]]
    set rel [release_figures [dict get [raw $log $stages release] rel] $stages $f_hand $vdd \
                 [lindex [release_times] 0]]
    puts [report $main $stages $rel $f_hand]
    puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringbench::main} message]} {
        puts stderr $message
        exit 1
    }
}
