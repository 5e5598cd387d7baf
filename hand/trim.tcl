# ==============================================================================
# trim.tcl : two-point trim residual, tilt fit and log-log helpers
# ==============================================================================

namespace eval trim {
    variable kelvin 273.15
    variable t_ref  300.0

    # temperature coefficients of the kit's res_xhigh_po body at its nominal
    # sheet resistance: the model card gives tc1 = -1.47e-3 - 5e-7 rs with
    # rs = 2000 Ohm, tc2 = 2.7e-6 and tnom = 25 C. ngspice does not apply
    # them to that resistor (plan Section 7.5), so they are applied here.
    variable res_tc1 -2.47e-3
    variable res_tc2  2.7e-6
    variable res_tnom 25.0
}

# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

proc trim::numbers {what values {positive 0}} {
    if {![llength $values]} {
        error "trim: no $what"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "trim: $what value '$value' is not a finite number"
        }
        if {$positive && $value <= 0} {
            error "trim: $what value '$value' must be positive"
        }
    }
    return $values
}

proc trim::same_length {what a b} {
    if {[llength $a] != [llength $b]} {
        error "trim: $what lists differ in length ([llength $a] and [llength $b])"
    }
}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# sensing current I0 T / 300 K, T in C
proc trim::sense_current {i0 t} {
    variable kelvin
    variable t_ref
    numbers current $i0 1
    numbers temperature $t
    set tk [expr {$t + $kelvin}]
    if {$tk <= 0} {
        error "trim: temperature '$t' is below absolute zero"
    }
    return [expr {$i0 * $tk / $t_ref}]
}

# R(T) / R(27 C) of the kit's res_xhigh_po with the model card's tc1 and tc2
proc trim::res_ratio {t {tc1 ""} {tc2 ""}} {
    variable res_tnom
    if {$tc1 eq ""} { set tc1 $trim::res_tc1 }
    if {$tc2 eq ""} { set tc2 $trim::res_tc2 }
    numbers temperature $t
    numbers "temperature coefficient" [list $tc1 $tc2]
    set r [expr {1.0 + $tc1 * ($t - $res_tnom) + $tc2 * ($t - $res_tnom) ** 2}]
    set r27 [expr {1.0 + $tc1 * (27.0 - $res_tnom) + $tc2 * (27.0 - $res_tnom) ** 2}]
    if {$r <= 0 || $r27 <= 0} {
        error "trim: coefficients $tc1 and $tc2 give no positive resistance at $t C"
    }
    return [expr {$r / $r27}]
}

# sensing current of silicon: the PTAT voltage over the res_xhigh_po
# resistor with its temperature coefficients, I0 T / 300 K / (R(T) / R(27 C))
proc trim::sense_current_si {i0 t {tc1 ""} {tc2 ""}} {
    return [expr {[sense_current $i0 $t] / [res_ratio $t $tc1 $tc2]}]
}

# reference current I0 (1 + a (T - 300 K)), T in C
proc trim::ref_current {i0 a t} {
    variable kelvin
    variable t_ref
    numbers current $i0 1
    numbers tilt $a
    numbers temperature $t
    set i [expr {$i0 * (1.0 + $a * ($t + $kelvin - $t_ref))}]
    if {$i <= 0} {
        error "trim: tilt '$a' gives a reference current of $i at $t C"
    }
    return $i
}

# ------------------------------------------------------------------------------
# Log-log fit and interpolation
# ------------------------------------------------------------------------------

# least-squares slope of ln f against ln I
proc trim::exponent {currents freqs} {
    numbers current $currents 1
    numbers frequency $freqs 1
    same_length "current and frequency" $currents $freqs
    set n [llength $currents]
    if {$n < 2} {
        error "trim: an exponent needs at least two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach i $currents f $freqs {
        set x [expr {log($i)}]
        set y [expr {log($f)}]
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den <= 1e-12 * $n * $sxx} {
        error "trim: the currents are all equal"
    }
    return [expr {($n * $sxy - $sx * $sy) / $den}]
}

# Quadratic through the three grid points nearest to I, in ln f against
# ln I. I must lie within the grid.
proc trim::interp {currents freqs i} {
    numbers current $currents 1
    numbers frequency $freqs 1
    numbers current $i 1
    same_length "current and frequency" $currents $freqs
    if {[llength $currents] < 3} {
        error "trim: interpolation needs at least three points"
    }
    set pairs [lsort -real -index 0 [lmap a $currents b $freqs {list $a $b}]]
    set lo [lindex $pairs 0 0]
    set hi [lindex $pairs end 0]
    if {$i < $lo * (1 - 1e-9) || $i > $hi * (1 + 1e-9)} {
        error "trim: current $i is outside the grid $lo to $hi"
    }
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        if {[lindex $pairs $k 0] == [lindex $pairs [expr {$k - 1}] 0]} {
            error "trim: current [lindex $pairs $k 0] appears twice in the grid"
        }
    }
    set near [lrange [lsort -real -index 0 [lmap p $pairs {
        list [expr {abs(log([lindex $p 0] / $i))}] {*}$p
    }]] 0 2]
    set x [expr {log($i)}]
    set y 0.0
    foreach a $near {
        set xa [expr {log([lindex $a 1])}]
        set term [expr {log([lindex $a 2])}]
        foreach b $near {
            if {$b eq $a} {
                continue
            }
            set xb [expr {log([lindex $b 1])}]
            set term [expr {$term * ($x - $xb) / ($xa - $xb)}]
        }
        set y [expr {$y + $term}]
    }
    return [expr {exp($y)}]
}

# ------------------------------------------------------------------------------
# Two-point trim
# ------------------------------------------------------------------------------

# Maps D linearly to temperature through the points at t_lo and t_hi and
# returns a dict: err (largest |T_est - T|), at (its temperature), signed
# (its signed error) and errors (signed error at every temperature).
proc trim::residual {temps ratios {t_lo 0} {t_hi 100}} {
    numbers temperature $temps
    numbers ratio $ratios 1
    same_length "temperature and ratio" $temps $ratios
    set d_lo ""
    set d_hi ""
    foreach t $temps d $ratios {
        if {$t == $t_lo} { set d_lo $d }
        if {$t == $t_hi} { set d_hi $d }
    }
    if {$d_lo eq "" || $d_hi eq ""} {
        error "trim: no ratio at the trim points $t_lo and $t_hi C"
    }
    if {abs($d_hi - $d_lo) <= 1e-12 * abs($d_lo)} {
        error "trim: equal ratios at $t_lo and $t_hi C"
    }
    set slope [expr {($t_hi - $t_lo) / ($d_hi - $d_lo)}]
    set worst -1.0
    set at ""
    set signed 0.0
    set errors {}
    foreach t $temps d $ratios {
        set e [expr {$t_lo + ($d - $d_lo) * $slope - $t}]
        lappend errors $e
        if {abs($e) > $worst} {
            set worst [expr {abs($e)}]
            set at $t
            set signed $e
        }
    }
    return [dict create err $worst at $at signed $signed errors $errors]
}

# Residual with a tilted reference. fsense holds the sensing ring's frequency
# at each temperature, grids holds at each temperature the reference ring's
# {currents freqs} around I0. rratios, when given, holds R(T) / R(27 C) of
# the resistor that sets both currents at each temperature, so that the
# reference current is the tilted one over that ratio (the sensing
# frequencies are then those of the silicon sensing current).
proc trim::tilt_residual {temps fsense grids i0 a {rratios {}}} {
    numbers "sensing frequency" $fsense 1
    same_length "temperature and frequency" $temps $fsense
    same_length "temperature and grid" $temps $grids
    if {![llength $rratios]} {
        set rratios [lrepeat [llength $temps] 1.0]
    }
    numbers "resistance ratio" $rratios 1
    same_length "temperature and resistance ratio" $temps $rratios
    set ratios {}
    foreach t $temps fs $fsense grid $grids r $rratios {
        if {[llength $grid] != 2} {
            error "trim: grid '$grid' is not {currents freqs}"
        }
        set fr [interp {*}$grid [expr {[ref_current $i0 $a $t] / $r}]]
        lappend ratios [expr {$fs / $fr}]
    }
    return [residual $temps $ratios]
}

# The tilt that gives the least largest residual, by golden section between
# lo and hi (the largest of the absolute errors is convex in a).
proc trim::fit_tilt {temps fsense grids i0 {lo -2e-3} {hi 2e-3}} {
    return [common_tilt [list [list $temps $fsense $grids]] $i0 $lo $hi]
}

# Largest residual over several corners at tilt a; sets holds one
# {temps fsense grids} or {temps fsense grids rratios} a corner. Returns
# {err index}.
proc trim::worst_residual {sets i0 a} {
    if {![llength $sets]} {
        error "trim: no corner data"
    }
    set worst -1.0
    set index -1
    set k 0
    foreach set $sets {
        if {[llength $set] != 3 && [llength $set] != 4} {
            error "trim: corner data '$set' is not {temps fsense grids ?rratios?}"
        }
        lassign $set temps fsense grids rratios
        set err [dict get [tilt_residual $temps $fsense $grids $i0 $a $rratios] err]
        if {$err > $worst} {
            set worst $err
            set index $k
        }
        incr k
    }
    return [list $worst $index]
}

# The one tilt that gives the least largest residual over all corners of
# sets, by golden section (a largest of convex functions is convex).
proc trim::common_tilt {sets i0 {lo -2e-3} {hi 2e-3}} {
    numbers "tilt bound" [list $lo $hi]
    if {$hi <= $lo} {
        error "trim: tilt range $lo to $hi is empty"
    }
    if {![llength $sets]} {
        error "trim: no corner data"
    }

    # keep every reference current inside its grid
    variable kelvin
    variable t_ref
    foreach set $sets {
        lassign $set temps fsense grids rratios
        if {![llength $rratios]} {
            set rratios [lrepeat [llength $temps] 1.0]
        }
        numbers "resistance ratio" $rratios 1
        same_length "temperature and resistance ratio" $temps $rratios
        foreach t $temps grid $grids r $rratios {
            set dt [expr {$t + $kelvin - $t_ref}]
            if {abs($dt) < 1e-9 || [llength $grid] != 2} {
                continue
            }
            set currents [lindex $grid 0]
            numbers current $currents 1
            set ends [list [expr {([tcl::mathfunc::min {*}$currents] * $r / $i0 - 1) / $dt}] \
                           [expr {([tcl::mathfunc::max {*}$currents] * $r / $i0 - 1) / $dt}]]
            set lo [expr {max($lo, [tcl::mathfunc::min {*}$ends])}]
            set hi [expr {min($hi, [tcl::mathfunc::max {*}$ends])}]
        }
    }
    if {$hi <= $lo} {
        error "trim: the reference grids leave no tilt range"
    }
    set g [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {$hi - $g * ($hi - $lo)}]
    set b [expr {$lo + $g * ($hi - $lo)}]
    set ea [lindex [worst_residual $sets $i0 $a] 0]
    set eb [lindex [worst_residual $sets $i0 $b] 0]
    while {$hi - $lo > 1e-8} {
        if {$ea < $eb} {
            set hi $b; set b $a; set eb $ea
            set a [expr {$hi - $g * ($hi - $lo)}]
            set ea [lindex [worst_residual $sets $i0 $a] 0]
        } else {
            set lo $a; set a $b; set ea $eb
            set b [expr {$lo + $g * ($hi - $lo)}]
            set eb [lindex [worst_residual $sets $i0 $b] 0]
        }
    }
    return [expr {($lo + $hi) / 2}]
}

# Sweep gate: the residual with the given tilt (the one fitted at tt, as the
# reference mix is set) must stay within limit at every corner; with no tilt
# given, the common tilt is used. Returns {pass tilt worst corner}.
proc trim::gate {corners sets i0 limit {tilt ""}} {
    numbers limit $limit 1
    same_length "corner name and corner data" $corners $sets
    if {$tilt eq ""} {
        set tilt [common_tilt $sets $i0]
    }
    numbers tilt $tilt
    lassign [worst_residual $sets $i0 $tilt] worst index
    return [list [expr {$worst <= $limit}] $tilt $worst [lindex $corners $index]]
}

package provide lovtherm::trim 1.0
