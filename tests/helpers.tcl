# Measurement test helpers

set failures 0

# Print the verdict of one case
proc check {name ok detail} {
    global failures testname
    if {$ok} {
        puts "$testname: pass: $name"
    } else {
        puts "$testname: FAIL: $name ($detail)"
        incr failures
    }
}

# Compare with an absolute tolerance
proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# Compare with a relative tolerance
proc within {value expected fraction} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $fraction*abs($expected)}
}

# Run a command and return its exit status and output
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    }
    list $status $output
}

# Run a test deck with ngspice, each -D setting given as NAME=VALUE
proc deck {file args} {
    global testname
    puts "$testname: running [join [concat $file $args]]"
    set defines {}
    foreach setting $args {
        lappend defines -D $setting
    }
    run ngspice -b {*}$defines $file
}

# Read the "result NAME = VALUE" lines that a test deck prints
proc results {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^result (\w+) = (\S+)} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Return one result, or "missing"
proc result {found name} {
    expr {[dict exists $found $name] ? [dict get $found $name] : "missing"}
}

# Check that a run failed before printing a result
proc refused {name status output} {
    check $name [expr {$status != 0 && [dict size [results $output]] == 0}] \
        "exit $status, [dict size [results $output]] results"
}

# Exit with the count of failures
proc finish {} {
    global failures testname
    if {$failures > 0} {
        puts "$testname: $failures failed"
        exit 1
    }
    puts "$testname: all passed"
}
