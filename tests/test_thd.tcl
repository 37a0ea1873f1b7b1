#!/usr/bin/env tclsh
# Distortion tests

set testname test_thd
source [file join [file dirname [info script]] helpers.tcl]

# Read a tone of known harmonics over two and three whole periods
foreach {from what} {100u "two periods" 0 "three periods"} {
    lassign [deck tests/cases/thd_tones.sp output=outp from=$from to=300u] status output
    set thd [result [results $output] thd]
    check "THD -44.915 dBc over $what" [expr {$status == 0 && [near $thd -44.915 0.01]}] "read $thd, exit $status"
}

# A window of part periods, a window past the run, a missing output and a silent one must fail
foreach {settings what} {
    {output=outp from=100u to=250u} "window of 1.5 periods"
    {output=outp from=100u to=400u} "window past the run"
    {output=nosuch from=100u to=300u} "missing output node"
    {output=outn from=100u to=300u} "output without the tone"
} {
    lassign [deck tests/cases/thd_tones.sp {*}$settings] status output
    refused "$what fails" $status $output
}

finish
