#!/usr/bin/env tclsh
# Ready time and settling tests

set testname test_settle
source [file join [file dirname [info script]] helpers.tcl]

# Read outputs of known deviation, the worst at ready (early) or at the dip 10 us later (late)
foreach {order settings expected} {
    "worst at ready" {level=4m dip=-1m final=1m} {ready_us 9.7 diff_mv 3.0 cm_mv 20.0 offset_mv 1.0}
    "worst at the dip" {level=0.5m dip=-5m final=-1m} {ready_us 9.7 diff_mv 4.0 cm_mv 20.0 offset_mv 1.0}
} {
    lassign [deck tests/cases/settle_outputs.sp {*}$settings tedge=10u] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    foreach {name value} $expected {
        set read [result $found $name]
        check "$order, $name $value" [near $read $value 0.01] "read $read"
    }
}

# Take ready from the clock-free benches' own time
lassign [deck tests/cases/settle_outputs.sp level=4m dip=-1m final=1m tedge=10u tready=10.0005u] status output
set read [result [results $output] diff_mv]
check "ready given, diff_mv 3.0" [expr {$status == 0 && [near $read 3.0 0.01]}] "read $read, exit $status"

# Ready that never rises, rises before en, or falls after the run, and a run without outputs must fail
foreach {settings what} {
    {level=4m dip=-1m final=1m tedge=50u} "ready never rising"
    {level=4m dip=-1m final=1m tedge=0.1u} "ready rising before en"
    {level=4m dip=-1m final=1m tedge=10u tready=45u} "ready after the run"
} {
    lassign [deck tests/cases/settle_outputs.sp {*}$settings] status output
    refused "$what fails" $status $output
}
foreach reader {ready settle ready_low} {
    lassign [deck tests/cases/readers_bare.sp reader=$reader] status output
    refused "$reader reader without its nodes fails" $status $output
}

# Ready with iref absent: rising inside or after the 6 us run
foreach {edge flag} {3u 1 8u 0} {
    lassign [deck tests/cases/ready_low.sp tedge=$edge] status output
    set read [result [results $output] ready_high]
    check "ready rising at $edge gives ready_high $flag" [expr {$status == 0 && $read eq $flag}] "read $read, exit $status"
}

finish
