#!/usr/bin/env tclsh
# Cutoff and Q tests

set testname test_cutoff
source [file join [file dirname [info script]] helpers.tcl]

# Read biquads of known f0, Q and gain
foreach {output gain f3 q} {
    peaked 6.0206 12720.2 1.0
    damped 0.0 8270.8 0.6
} {
    lassign [deck tests/cases/cutoff_biquads.sp output=$output] status output_text
    set found [results $output_text]
    set glow [result $found glow]
    set cutoff [result $found f3]
    set f90 [result $found f90]
    set quality [result $found q]
    check "$output passband gain $gain dB" [expr {$status == 0 && [near $glow $gain 0.01]}] "read $glow, exit $status"
    check "$output -3 dB point $f3 Hz" [within $cutoff $f3 0.003] "read $cutoff"
    check "$output -90 degree point 10 kHz" [within $f90 10000 0.001] "read $f90"
    check "$output Q $q" [within $quality $q 0.002] "read $quality"
}

# An inverted output, a first-order response, a flat one and a missing node must stop the reader
foreach {output what} {
    inverted "inverted output"
    first "first order, phase never at -90 degrees"
    flat "flat response, never 3 dB down"
    nosuch "missing output node"
} {
    lassign [deck tests/cases/cutoff_biquads.sp output=$output] status output_text
    refused "$what fails" $status $output_text
}

finish
