#!/usr/bin/env tclsh
# Bias reader tests

set testname test_bias
source [file join [file dirname [info script]] helpers.tcl]

# Read six known branch currents, the least first and the largest last, then the reverse
foreach {order first last least largest} {
    "least first, largest last" 1u 11u 1 11
    "largest first, least last" 12u 2u 2 12
} {
    lassign [deck tests/cases/bias_branches.sp first=$first last=$last ton=1u] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    foreach {name value tolerance} [list branch_min_ua $least 1e-4 branch_max_ua $largest 1e-4 \
            ok_us 0.8005 1e-4 pd_na 10 0.01 ok_pd_v 0.02 1e-4] {
        set read [result $found $name]
        check "$order, $name $value" [near $read $value $tolerance] "read $read"
    }
}

# A bias_ok that never rises and a run without the bias nodes must fail
lassign [deck tests/cases/bias_branches.sp first=1u last=11u ton=5u] status output
refused "bias_ok never rising fails" $status $output
lassign [deck tests/cases/readers_bare.sp reader=bias] status output
refused "run without the bias nodes fails" $status $output

finish
