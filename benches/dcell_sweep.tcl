# ==============================================================================
# dcell_sweep.tcl : f(I, T) sweep of the 15-stage ltg_dcell ring
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spice.tcl]
source [file join $here ring_deck.tcl]
source [file join $root hand ring.tcl]
source [file join $root hand trim.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set settings [dict create \
    -corners  {tt ss ff sf fs} \
    -temps    {-40 0 27 50 100 125} \
    -grid     {0.6 0.75 0.9 1.0 1.2 1.35 1.5 1.8} \
    -i0       2.5e-6 \
    -stages   15 \
    -cell     [file join $root cells ltg_dcell ltg_dcell.spice] \
    -out      [file join $root build sweep] \
    -jobs     2 \
    -options  ".option reltol=1e-5 trtol=1" \
    -tmax     4e-9 \
    -skip     2 \
    -stepcheck 1 \
    -reuse    0 \
    -report   0 \
    -worker   "" \
    -points   ""]
foreach {key value} $argv {
    if {![dict exists $settings $key]} {
        puts stderr "dcell_sweep: unknown option '$key'"
        exit 2
    }
    dict set settings $key $value
}
dict with settings {}
set cell [file normalize ${-cell}]
set out  [file normalize ${-out}]

# ------------------------------------------------------------------------------
# One corner: every temperature and current in one ngspice start
# ------------------------------------------------------------------------------

# frequency guess from the hand equation, a little low
proc fguess {cell stages} {
    set f [hand::cell_freq $stages 1e-6 [schematic::devices $cell ltg_dcell]]
    return [expr {0.75 * $f / 1e-6}]
}

proc run_points {corner points dir {options ""} {tmax ""}} {
    global cell -stages -options -tmax -skip
    if {$options eq ""} {
        set options ${-options}
    }
    if {$tmax eq ""} {
        set tmax ${-tmax}
    }
    set guess [fguess $cell ${-stages}]
    set deck [ring::deck -stages ${-stages} -points $points -cell $cell \
        -header [spice::corner_header $corner] -options $options -fguess $guess \
        -tmax $tmax -skip ${-skip} -count 4]
    set result [ring::points [spice::run $deck $dir] [llength $points]]

    # a point that stopped short is run again with a lower guess
    set again {}
    foreach p $result {
        if {[lindex $p 2] == 0} {
            lappend again [lrange $p 0 1]
        }
    }
    if {[llength $again]} {
        set deck [ring::deck -stages ${-stages} -points $again -cell $cell \
            -header [spice::corner_header $corner] -options $options \
            -fguess [expr {$guess / 2.5}] -tmax $tmax -skip ${-skip} -count 4]
        set long [ring::points [spice::run $deck $dir/again] [llength $again]]
        set merged {}
        foreach p $result {
            if {[lindex $p 2] == 0} {
                set p [lindex $long 0]
                set long [lrange $long 1 end]
            }
            lappend merged $p
        }
        set result $merged
    }
    return $result
}

proc corner_points {} {
    global -temps -grid -i0
    set points {}
    foreach t ${-temps} {
        foreach g ${-grid} {
            lappend points [list $t [expr {$g * ${-i0}}]]
        }
        lappend points [list $t [trim::sense_current ${-i0} $t]]
        lappend points [list $t [trim::sense_current_si ${-i0} $t]]
    }
    return $points
}

if {${-worker} ne ""} {
    set points ${-points}
    if {$points eq ""} {
        set points [corner_points]
    }
    set t0 [clock milliseconds]
    set result [run_points ${-worker} $points [file join $out ${-worker}]]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fd [open [file join $out ${-worker}.txt] w]
    puts $fd "# corner ${-worker}, $seconds s"
    foreach p $result {
        puts $fd $p
    }
    close $fd
    exit 0
}

# ------------------------------------------------------------------------------
# Parallel corners
# ------------------------------------------------------------------------------

file mkdir $out
set script [file normalize [info script]]
set queue ${-corners}
set running 0
set failed {}

proc launch {} {
    global queue running script settings out failed
    while {$running < [dict get $settings -jobs] && [llength $queue]} {
        set corner [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict get $settings -report]} {
            continue
        }
        if {[dict get $settings -reuse] && [file exists [file join $out $corner.txt]]} {
            puts "reused $corner"
            continue
        }
        set args [dict merge $settings [dict create -worker $corner -out $out]]
        set chan [open "|[list [info nameofexecutable] $script {*}$args] 2>@1" r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list collect $chan $corner]
        incr running
        puts "started $corner"
    }
    if {!$running} {
        set ::done 1
    }
}

proc collect {chan corner} {
    global running failed
    set text [read $chan]
    if {$text ne ""} {
        puts -nonewline $text
    }
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        if {[catch {close $chan} message]} {
            lappend failed $corner
            puts "worker $corner failed: $message"
        } else {
            puts "finished $corner"
        }
        incr running -1
        launch
    }
}

set t0 [clock milliseconds]
launch
if {![info exists done]} {
    vwait done
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
if {[llength $failed]} {
    puts "dcell_sweep: corners failed: $failed"
    exit 1
}

# ------------------------------------------------------------------------------
# Exponent, residual and tilt
# ------------------------------------------------------------------------------

# Reads a worker's file: "# corner NAME, SECONDS s", other comment lines,
# and one "TEMP CURRENT F_MHZ IRING_UA" line a point. Anything else fails.
proc read_corner {path} {
    if {![file exists $path]} {
        error "no result file $path"
    }
    set fd [open $path]
    set data {}
    set seconds ""
    foreach line [split [read $fd] \n] {
        if {[regexp {^# corner \S+, ([0-9.]+) s} $line -> seconds]} {
            continue
        }
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4 || [lsearch -not [lmap v $line {string is double -strict $v}] 1] >= 0} {
            close $fd
            error "unreadable line in $path: '$line'"
        }
        lappend data $line
    }
    close $fd
    if {$seconds eq "" || ![llength $data]} {
        error "no corner header or no points in $path"
    }
    return [list $data $seconds]
}

# Per temperature: the grid {currents freqs}, the sensing frequencies with
# the ideal PTAT current (fs) and with the resistor's temperature
# coefficients (fs_si), and the reference frequency at I0; f = 0 anywhere
# is reported, not fitted.
proc analyse {data} {
    global -temps -grid -i0
    set result {}
    foreach t ${-temps} {
        set currents {}
        set freqs {}
        set fs ""
        set fs_si ""
        set isense [trim::sense_current ${-i0} $t]
        set isense_si [trim::sense_current_si ${-i0} $t]
        foreach p $data {
            lassign $p pt pi pf pu
            if {$pt != $t} {
                continue
            }
            if {$pf <= 0} {
                error "ring stopped at $t C, [expr {$pi * 1e6}] uA"
            }
            if {abs($pi - $isense) < 1e-6 * $isense && $fs eq ""} {
                set fs $pf
                continue
            }
            if {abs($pi - $isense_si) < 1e-6 * $isense_si && $fs_si eq ""} {
                set fs_si $pf
                continue
            }
            lappend currents $pi
            lappend freqs $pf
        }
        if {$fs eq "" || $fs_si eq ""} {
            error "no sensing point at $t C"
        }
        dict set result $t [dict create grid [list $currents $freqs] fs $fs fs_si $fs_si \
            fr [trim::interp $currents $freqs ${-i0}] \
            exponent [trim::exponent $currents $freqs]]
    }
    return $result
}

# {temps fsense grids} of one analysed corner, as trim::common_tilt takes
# it; sense fs is the ideal PTAT sensing current. With fs_si, the silicon
# sensing current, the set also holds the resistor's R(T) / R(27 C), which
# divides the reference current too, as both currents are set by the same
# resistor.
proc corner_set {an {sense fs}} {
    global -temps
    set set [list ${-temps} [lmap t ${-temps} {dict get $an $t $sense}] \
        [lmap t ${-temps} {dict get $an $t grid}]]
    if {$sense eq "fs_si"} {
        lappend set [lmap t ${-temps} {trim::res_ratio $t}]
    }
    return $set
}

proc residual_at {an a {sense fs}} {
    global -i0
    return [trim::tilt_residual {*}[lrange [corner_set $an $sense] 0 2] ${-i0} $a \
        [lindex [corner_set $an $sense] 3]]
}

set corners {}
foreach corner ${-corners} {
    if {[catch {read_corner [file join $out $corner.txt]} result]} {
        puts "dcell_sweep: $corner: $result"
        exit 1
    }
    lassign $result data seconds
    dict set corners $corner data $data
    dict set corners $corner seconds $seconds
    if {[catch {analyse $data} an]} {
        puts "dcell_sweep: $corner: $an"
        dict set corners $corner an ""
    } else {
        dict set corners $corner an $an
    }
}

# tilt fitted at tt, or at the first corner when tt is not swept
set fitcorner [expr {"tt" in ${-corners} ? "tt" : [lindex ${-corners} 0]}]
set tilt ""
set tilt_si ""
if {[dict get $corners $fitcorner an] ne ""} {
    set tilt [trim::fit_tilt {*}[corner_set [dict get $corners $fitcorner an]] ${-i0}]
    set tilt_si [trim::common_tilt [list [corner_set [dict get $corners $fitcorner an] fs_si]] ${-i0}]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set report {}
lappend report "cell      $cell"
lappend report "i0_ua     [expr {${-i0} * 1e6}]"
lappend report "options   ${-options}"
lappend report "wall_s    $wall"
lappend report "tilt_per_k [expr {$tilt eq "" ? "none" : [format %.4e $tilt]}] (fitted at $fitcorner)"
lappend report ""
lappend report [format "%-6s %8s %8s %8s %8s %8s %9s %9s %8s %11s %9s" \
    corner f27_mhz i27_ua exp_min exp_max res0_c tilt_c at_c run_s own_tilt own_c]
set ok 1
foreach corner ${-corners} {
    set an [dict get $corners $corner an]
    set seconds [dict get $corners $corner seconds]
    if {$an eq ""} {
        lappend report [format "%-6s %8s" $corner stopped]
        set ok 0
        continue
    }
    set exps [lmap t ${-temps} {dict get $an $t exponent}]
    set r0 [residual_at $an 0.0]
    set rt [expr {$tilt eq "" ? "" : [residual_at $an $tilt]}]
    set f27 ""
    set i27 ""
    foreach p [dict get $corners $corner data] {
        lassign $p pt pi pf pu
        if {$pt == 27 && abs($pi - ${-i0}) < 1e-6 * ${-i0}} {
            set f27 $pf
            set i27 $pu
        }
    }

    # the tilt this corner alone would need, for comparison only
    set own [trim::fit_tilt {*}[corner_set $an] ${-i0}]
    set ro [residual_at $an $own]
    lappend report [format "%-6s %8.4f %8.3f %8.4f %8.4f %8.3f %9.3f %9s %8.1f %11.3e %9.3f" \
        $corner $f27 $i27 [tcl::mathfunc::min {*}$exps] [tcl::mathfunc::max {*}$exps] \
        [dict get $r0 err] [expr {$rt eq "" ? 0 : [dict get $rt err]}] \
        [expr {$rt eq "" ? "" : [dict get $rt at]}] $seconds $own [dict get $ro err]]
    dict set corners $corner res0 $r0
    dict set corners $corner rest $rt
}
lappend report ""
lappend report "exponent per temperature"
lappend report [format "%-6s %s" corner [join [lmap t ${-temps} {format %8s $t}] ""]]
foreach corner ${-corners} {
    set an [dict get $corners $corner an]
    if {$an eq ""} {
        continue
    }
    lappend report [format "%-6s %s" $corner \
        [join [lmap t ${-temps} {format %8.4f [dict get $an $t exponent]}] ""]]
}
lappend report ""
lappend report "signed error with the tilt, C"
foreach corner ${-corners} {
    if {![dict exists $corners $corner rest] || [dict get $corners $corner rest] eq ""} {
        continue
    }
    lappend report [format "%-6s %s" $corner \
        [join [lmap e [dict get $corners $corner rest errors] {format %8.3f $e}] ""]]
}
lappend report ""
lappend report "signed error with a constant reference, C"
foreach corner ${-corners} {
    if {![dict exists $corners $corner res0]} {
        continue
    }
    lappend report [format "%-6s %s" $corner \
        [join [lmap e [dict get $corners $corner res0 errors] {format %8.3f $e}] ""]]
}

# The same with the silicon sensing current, the PTAT voltage over the
# res_xhigh_po resistor with the model card's temperature coefficients,
# which spans about 0.66 to 1.69 I0 against 0.78 to 1.33 I0 for the ideal
# one. The reference current is divided by the same resistor ratio, so a
# ring with f exactly proportional to I leaves no residual and the figure
# is the ring's own error over the wider span. The tilt is fitted at tt
# again.
lappend report ""
lappend report [format "silicon sensing current (resistor tc1 %.3e, tc2 %.2e), tilt %s per K fitted at %s" \
    $trim::res_tc1 $trim::res_tc2 [expr {$tilt_si eq "" ? "none" : [format %.4e $tilt_si]}] $fitcorner]
lappend report [format "%-6s %8s %9s %9s %11s %9s" corner res0_c tilt_c at_c own_tilt own_c]
foreach corner ${-corners} {
    set an [dict get $corners $corner an]
    if {$an eq "" || $tilt_si eq ""} {
        continue
    }
    set r0 [residual_at $an 0.0 fs_si]
    set rt [residual_at $an $tilt_si fs_si]
    set own [trim::common_tilt [list [corner_set $an fs_si]] ${-i0}]
    set ro [residual_at $an $own fs_si]
    lappend report [format "%-6s %8.3f %9.3f %9s %11.3e %9.3f" $corner [dict get $r0 err] \
        [dict get $rt err] [dict get $rt at] $own [dict get $ro err]]
    dict set corners $corner rest_si $rt
}
lappend report ""
lappend report "signed error with the tilt, silicon sensing current, C"
foreach corner ${-corners} {
    if {![dict exists $corners $corner rest_si]} {
        continue
    }
    lappend report [format "%-6s %s" $corner \
        [join [lmap e [dict get $corners $corner rest_si errors] {format %8.3f $e}] ""]]
}

# Gate before layout: the tilt fitted at tt, as the reference mix is set from
# tt runs, must hold every corner within 0.3 C, with the ideal and with the
# silicon sensing current. The best common tilt is printed beside each for
# comparison.
set gate_limit 0.3
set names {}
set sets {}
set sets_si {}
foreach corner ${-corners} {
    set an [dict get $corners $corner an]
    if {$an eq ""} {
        continue
    }
    lappend names $corner
    lappend sets [corner_set $an]
    lappend sets_si [corner_set $an fs_si]
}
lappend report ""
if {[llength $names] != [llength ${-corners}] || $tilt eq "" || $tilt_si eq ""} {
    set gate_pass 0
    lappend report "gate: FAIL, a corner has no result"
} else {
    set gate_pass 1
    foreach label {ideal silicon} cset [list $sets $sets_si] ctilt [list $tilt $tilt_si] {
        lassign [trim::gate $names $cset ${-i0} $gate_limit $ctilt] pass - worst worst_corner
        lassign [trim::gate $names $cset ${-i0} $gate_limit] - common cworst ccorner
        lappend report [format "%s sensing, common tilt %.3e per K: worst residual %.3f C at %s" \
            $label $common $cworst $ccorner]
        lappend report [format "gate, %s sensing: tt tilt %.3e per K, worst residual %.3f C at %s, %s against %.1f C" \
            $label $ctilt $worst $worst_corner [expr {$pass ? "PASS" : "FAIL"}] $gate_limit]
        set gate_pass [expr {$gate_pass && $pass}]
    }
}
set fd [open [file join $out summary.txt] w]
puts $fd [join $report \n]
close $fd
puts [join $report \n]

# ------------------------------------------------------------------------------
# Direct run of the tilted reference at the fitted corner
# ------------------------------------------------------------------------------

# The tilted reference currents are simulated exactly once, to bound the
# error of the log-log interpolation used for the other corners.
if {$tilt ne "" && ${-stepcheck}} {
    set points {}
    foreach t ${-temps} {
        lappend points [list $t [trim::ref_current ${-i0} $tilt $t]]
    }
    set direct [run_points $fitcorner $points [file join $out direct]]
    set an [dict get $corners $fitcorner an]
    set ratios {}
    set worst 0.0
    foreach t ${-temps} p $direct {
        set fr [lindex $p 2]
        set fi [trim::interp {*}[dict get $an $t grid] [lindex $p 1]]
        set worst [expr {max($worst, abs($fi / $fr - 1))}]
        lappend ratios [expr {[dict get $an $t fs] / $fr}]
    }
    set rd [trim::residual ${-temps} $ratios]
    set line [format "direct tilted reference at %s: residual %.3f C at %s C, interpolation error %.2e" \
        $fitcorner [dict get $rd err] [dict get $rd at] $worst]
    puts $line
    set fd [open [file join $out summary.txt] a]
    puts $fd $line
    close $fd
}
# ------------------------------------------------------------------------------
# Step check at tt, 27 C, I0
# ------------------------------------------------------------------------------

# The tolerances, not the largest step, set the step in these runs, so the
# check halves tmax and then cuts reltol tenfold. Halving trtol stopped the
# run with a timestep too small just after the start (seen with the earlier
# start from a kick on stage 1, at reltol 1e-4 and 1e-5).
proc scaled {options key factor} {
    if {![regexp "$key=(\[0-9.eE+-\]+)" $options -> value]} {
        error "dcell_sweep: no $key in '$options'"
    }
    regsub "$key=\[0-9.eE+-\]+" $options "$key=[expr {$value / $factor}]" options
    return $options
}

if {${-stepcheck}} {
    set point [list [list 27 ${-i0}]]
    set tight [scaled ${-options} reltol 10]
    set cases [list \
        base         ${-options}                  ${-tmax} \
        tmax_half    ${-options}                  [expr {${-tmax} / 2}] \
        reltol_tenth $tight                       ${-tmax}]
    set lines {}
    set fbase ""
    foreach {name options tmax} $cases {
        set t0 [clock milliseconds]
        set p [lindex [run_points tt $point [file join $out step $name] $options $tmax] 0]
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        set f [lindex $p 2]
        if {$fbase eq ""} {
            set fbase $f
        }
        set sim [expr {(${-skip} + 5.5) / ([fguess $cell ${-stages}] * ${-i0}) * 1e6}]
        lappend lines [format "step %-12s %-30s tmax %.1e  f %.6f MHz  change %+.2e  %.1f s per us" \
            $name $options $tmax $f [expr {$f / $fbase - 1}] [expr {$seconds / $sim}]]
    }
    set fd [open [file join $out summary.txt] a]
    foreach line $lines {
        puts $line
        puts $fd $line
    }
    close $fd
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

if {!$gate_pass} {
    puts "dcell_sweep: the gate on the residual after trim fails"
}
exit [expr {$ok && $gate_pass ? 0 : 1}]
