#!/usr/bin/env tclsh
# OTA open-loop reader tests

set testname test_openloop
source [file join [file dirname [info script]] helpers.tcl]

# Read an amplifier of 60 dB with poles at 1 kHz and 1 MHz
lassign [deck tests/cases/openloop_twopole.sp output=twopole] status output
check "two-pole deck runs" [expr {$status == 0}] "exit $status"
set found [results $output]
foreach {name value tolerance} {gain_db 60.0 0.01 ugf_mhz 0.7861 0.002 pm_deg 51.90 0.1} {
    set read [result $found $name]
    check "$name $value" [near $read $value $tolerance] "read $read"
}

# A gain that never falls to unity and a missing output must fail
foreach {output what} {flat "flat gain of 10" nosuch "missing output"} {
    lassign [deck tests/cases/openloop_twopole.sp output=$output] status output_text
    refused "$what fails" $status $output_text
}

finish
