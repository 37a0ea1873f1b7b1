#!/usr/bin/env tclsh
# Function bench tone reader tests

set testname test_tones
source [file join [file dirname [info script]] helpers.tcl]

# Read tones of known gain, the worse range first (wide) and last (narrow), from a wide window of
# a fifth of a period of the pass tone and on an offset that differs in each range
foreach {order gains expected} {
    "wide range worse" {widepass=-1.5 widestop=-30 narrowpass=-0.5 narrowstop=-40}
        {pass_wide_db -1.5 pass_narrow_db -0.5 stop_wide_db -30 stop_narrow_db -40 pass_db -1.5 stop_db -30}
    "narrow range worse" {widepass=-0.5 widestop=-40 narrowpass=1.0 narrowstop=-25}
        {pass_wide_db -0.5 pass_narrow_db 1.0 stop_wide_db -40 stop_narrow_db -25 pass_db 1.0 stop_db -25}
} {
    lassign [deck tests/cases/tones_function.sp {*}$gains tsecond=244u stop=1.5m output=outp widewindow=40u] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    foreach {name value} $expected {
        set read [result $found $name]
        check "$order, $name $value" [near $read $value 0.02] "read $read"
    }

    # The 5 mV step at the second rise of ready, 4 us after the range change, and the 3 mV offset
    foreach {name value tolerance} {
        range_change_error_mv 5.0 0.05
        range_change_ready_us 4.0005 0.001
        range_change_offset_mv 3.0 0.01
        range_change_offset_after_us 260 0.001
    } {
        set read [result $found $name]
        check "$order, $name $value" [near $read $value $tolerance] "read $read"
    }
}

# A single rise of ready, a run that ends inside the narrow window, a missing output and a wide
# window too short to tell the offset from the tones must fail
set gains {widepass=-1.5 widestop=-30 narrowpass=-0.5 narrowstop=-40}
foreach {settings what} {
    {tsecond=2m stop=1.5m output=outp widewindow=40u} "ready rising once"
    {tsecond=244u stop=1.2m output=outp widewindow=40u} "run ending inside the narrow window"
    {tsecond=244u stop=1.5m output=nosuch widewindow=40u} "missing output node"
    {tsecond=244u stop=1.5m output=outp widewindow=10n} "wide window of 10 ns"
} {
    lassign [deck tests/cases/tones_function.sp {*}$gains {*}$settings] status output
    refused "$what fails" $status $output
}

finish
