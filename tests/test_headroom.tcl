#!/usr/bin/env tclsh
# Headroom reader tests

set testname test_headroom
source [file join [file dirname [info script]] helpers.tcl]

# Write the device vectors to a scratch raw file, which is never committed
set raw [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] headroom_devices.[pid].raw]
lassign [run tclsh tests/cases/headroom_devices.tcl $raw] status output
check "device vectors written" [expr {$status == 0 && [file isfile $raw]}] "exit $status: $output"

# Find the least VDS - VDSsat, 0.14 V at xma2 in xi2.xmp, wherever it is visited
foreach {order where} {1 "sixth of eight" 2 first 3 "last of six"} {
    lassign [deck tests/cases/headroom_devices.sp raw=$raw order=$order] status output
    set found [results $output]
    set headroom [result $found headroom]
    set device "[result $found device] in [result $found mult]"
    check "worst device visited $where" \
        [expr {$status == 0 && [near $headroom 0.14 1e-6] && $device eq "xma2 in xi2.xmp"}] \
        "read $headroom V at $device, exit $status"
}

# A device that was not saved, and no devices at all, must fail
foreach {flag what} {unsaved "device not saved" empty "no multipliers listed"} {
    lassign [deck tests/cases/headroom_devices.sp raw=$raw order=1 $flag] status output
    refused "$what fails" $status $output
}

# A raw file that is not there must fail
lassign [deck tests/cases/headroom_devices.sp raw=$raw.missing order=1] status output
refused "missing raw file fails" $status $output

file delete $raw
finish
