#!/usr/bin/env tclsh
# Multiplier capacitance reader tests

set testname test_ceq
source [file join [file dirname [info script]] helpers.tcl]

# Read 12 pF and 120 pF against a 4 pF reference, and their loss angle
lassign [deck tests/cases/ceq_caps.sp sign=1] status output
check "capacitor deck runs" [expr {$status == 0}] "exit $status"
set found [results $output]
foreach {name value} {c_pf 4 ceq_wide_pf 12 ceq_narrow_pf 120 factor_wide 3 factor_narrow 30 ceq_ratio 0.1
        loss_wide_deg 14.8561 loss_narrow_deg 14.8561} {
    set read [result $found $name]
    check "$name $value" [within $read $value 1e-4] "read $read"
}

# A reference driven in reverse, and a run without the sources, must fail
lassign [deck tests/cases/ceq_caps.sp sign=-1] status output
refused "reference of negative capacitance fails" $status $output
lassign [deck tests/cases/readers_bare.sp reader=ceq] status output
refused "run without vn and vcref fails" $status $output

finish
