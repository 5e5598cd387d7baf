# ==============================================================================
# testlib.tcl : small test harness with a list of known misses
# ==============================================================================

namespace eval testlib {
    variable passed 0
    variable failed {}
    variable names {}
}

# record one result
proc testlib::record {name ok {message ""}} {
    variable passed
    variable failed
    variable names
    lappend names $name
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        lappend failed $name
        puts "FAIL $name"
        if {$message ne ""} {
            foreach line [split [string trimright $message] \n] {
                puts "     $line"
            }
        }
    }
}

# A test passes when its body returns without error. Use expect and
# expect_error inside the body.
proc testlib::test {name body} {
    set status [catch {uplevel 1 $body} message]
    if {$status == 1} {
        record $name 0 $message
    } else {
        record $name 1
    }
}

proc testlib::expect {what got want} {
    if {$got ne $want} {
        error "$what: got '$got', want '$want'"
    }
}

proc testlib::expect_near {what got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$what: got '$got', want $want within $tolerance"
    }
}

# body must raise an error whose message matches pattern
proc testlib::expect_error {what pattern body} {
    set status [catch {uplevel 1 $body} message]
    if {$status != 1} {
        error "$what: no error raised"
    }
    if {![regexp -- $pattern $message]} {
        error "$what: error '$message' does not match '$pattern'"
    }
}

# Reads the listed misses (one test name a line, then a reason after " : ").
proc testlib::misses {path} {
    set result {}
    if {![file exists $path]} {
        return $result
    }
    set fd [open $path]
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set cut [string first " : " $line]
        if {$cut < 0} {
            error "misses: no ' : ' between name and reason in '$line'"
        }
        set name [string trim [string range $line 0 [expr {$cut - 1}]]]
        dict set result $name $line
    }
    close $fd
    return $result
}

# Prints the closing line and returns the exit status. A failure on the miss
# list is printed as a listed miss and does not fail the run.
proc testlib::finish {missfile} {
    variable passed
    variable failed
    variable names
    set listed [misses $missfile]
    set unlisted {}
    foreach name $failed {
        if {[dict exists $listed $name]} {
            puts "listed miss: [dict get $listed $name]"
        } else {
            lappend unlisted $name
        }
    }
    foreach name [dict keys $listed] {
        if {$name ni $failed && $name in $names} {
            puts "note: listed miss '$name' passed; take it off the list"
        }
    }
    puts "[llength $names] tests, [llength $unlisted] unlisted failures"
    puts "$passed passed, [llength $failed] failed"
    return [expr {[llength $unlisted] ? 1 : 0}]
}
