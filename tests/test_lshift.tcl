#!/usr/bin/env tclsh
# Level shifter reader tests

set testname test_lshift
source [file join [file dirname [info script]] helpers.tcl]

# Read known delays, the worse one the fall (last) or the rise (first), and known currents
foreach {order rise fall worst} {"fall worse" 3 5 5 "rise worse" 6 2 6} {
    lassign [deck tests/cases/lshift_edges.sp rise=$rise fall=$fall] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    foreach {name value tolerance} [list rise_ns $rise 0.01 fall_ns $fall 0.01 delay_ns $worst 0.01 \
            static_high_na 25 0.01 static_low_na 13 0.01 novddl_out_v 0.05 1e-4 novddl_na 7 0.01] {
        set read [result $found $name]
        check "$order, $name $value" [near $read $value $tolerance] "read $read"
    }
}

# An output that never falls inside the run and a run without the shifter's nodes must fail
lassign [deck tests/cases/lshift_edges.sp rise=500 fall=700] status output
refused "output falling after the run fails" $status $output
lassign [deck tests/cases/readers_bare.sp reader=lshift] status output
refused "run without the shifter's nodes fails" $status $output

finish
