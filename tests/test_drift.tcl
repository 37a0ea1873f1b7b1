#!/usr/bin/env tclsh
# Operating-point drift tests

set testname test_drift
source [file join [file dirname [info script]] helpers.tcl]

# Ramps of 10 mV and 4 mV over 10 us swing 5 mV and 2 mV over the last 5 us.
# The larger one sits early or late in the reader's list, and in the first or the second pass.
foreach {order ramps drift1 node1 drift2 node2} {
    "early node, first pass" {early1=10m late1=-4m early2=1m late2=2m}
        5.0 xdut.xbq.xi1.xmp.g 1.0 xdut.xbq.xi2.xmn.g
    "late node, second pass" {early1=1m late1=2m early2=4m late2=-10m}
        1.0 xdut.xbq.xi2.xmn.g 5.0 xdut.xbq.xi2.xmn.g
} {
    lassign [deck tests/cases/drift_nodes.sp {*}$ramps] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    foreach pass {1 2} {
        set read [result $found drift$pass]
        set node [result $found node$pass]
        set expected [set drift$pass]
        set where [set node$pass]
        check "$order, pass $pass drift $expected mV at $where" \
            [expr {[near $read $expected 0.05] && $node eq $where}] "read $read mV at $node"
    }
    set worst [result $found worst]
    check "$order, worst drift 5.0 mV" [near $worst 5.0 0.05] "read $worst"
}

# A node missing from the run must fail
lassign [deck tests/cases/drift_missing.sp] status output
refused "missing ys nodes fail" $status $output

finish
