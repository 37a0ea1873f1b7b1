#!/usr/bin/env tclsh
# Worst-margin picking tests

set testname test_least
source [file join [file dirname [info script]] helpers.tcl]

# Read three loops of known margin and take the least in both orders
lassign [deck tests/cases/least_loops.sp] status output
check "loop deck runs" [expr {$status == 0}] "exit $status"
set found [results $output]
foreach order {forward reverse} {
    set margin [result $found margin_$order]
    set crossing [result $found crossing_$order]
    check "least margin 43.89 deg, $order" [near $margin 43.89 0.5] "read $margin"
    check "least crossover 0.09854 MHz, $order" [within $crossing 0.09854 0.02] "read $crossing"
}

# The least in the middle of a list, and an empty list or a word in it
lassign [deck tests/cases/least_lists.sp] status output
set least [result [results $output] least]
check "least in the middle of a list" [expr {$status == 0 && $least eq "43.2"}] "read $least, exit $status"
foreach {flag what} {empty "empty list" word "list with a word"} {
    lassign [deck tests/cases/least_lists.sp $flag] status output
    refused "$what fails" $status $output
}

finish
