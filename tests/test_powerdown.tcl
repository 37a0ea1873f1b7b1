#!/usr/bin/env tclsh
# Power-down current tests

set testname test_powerdown
source [file join [file dirname [info script]] helpers.tcl]

# Read known currents, the worse case with vddl present (first) or absent (last)
foreach {order off worst} {"vddl present worse" 0.8u 2.2 "vddl absent worse" 3u 3.0} {
    lassign [deck tests/cases/powerdown_currents.sp stop=8.5u off=$off window=2u] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    set absent [expr {$off eq "3u" ? 3.0 : 0.8}]
    foreach {name value} [list pd_vddl_part_ua 1.5 pd_vdd_part_ua 0.7 \
            pd_vddl_ua 2.2 pd_novddl_ua $absent pd_ua $worst] {
        set read [result $found $name]
        check "$order, $name $value" [near $read $value 0.005] "read $read"
    }
}

# A window of part cycles, a run that ends before the window and a run without supplies must fail
foreach {settings what} {
    {stop=8.5u off=0.8u window=1.95u} "window of 19.5 cycles"
    {stop=8u off=0.8u window=2u} "run ending before the window"
} {
    lassign [deck tests/cases/powerdown_currents.sp {*}$settings] status output
    refused "$what fails" $status $output
}
lassign [deck tests/cases/readers_bare.sp reader=powerdown] status output
refused "run without supply sources fails" $status $output

finish
