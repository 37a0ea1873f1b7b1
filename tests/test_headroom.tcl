#!/usr/bin/env tclsh
# Headroom reader tests

set testname test_headroom
source [file join [file dirname [info script]] helpers.tcl]

# Find the least VDS - VDSsat, 0.14 V at xma2 in xi2.xmp, wherever it is visited
foreach {order where} {1 "sixth of eight" 2 first 3 "last of six"} {
    lassign [deck tests/cases/headroom_devices.sp order=$order] status output
    set found [results $output]
    set headroom [result $found headroom]
    set device "[result $found device] in [result $found mult]"
    check "worst device visited $where" \
        [expr {$status == 0 && [near $headroom 0.14 1e-6] && $device eq "xma2 in xi2.xmp"}] \
        "read $headroom V at $device, exit $status"
}

# A device that was not saved, and no devices at all, must fail
foreach {flag what} {unsaved "device not saved" empty "no multipliers listed"} {
    lassign [deck tests/cases/headroom_devices.sp order=1 $flag] status output
    refused "$what fails" $status $output
}

finish
