#!/usr/bin/env tclsh
# Probe variant tests

set testname test_probe
source [file join [file dirname [info script]] helpers.tcl]

# Read the element lines of a written variant
proc elements {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 0 && [string index [lindex $words 0] 0] ni {* .}} {
            dict set found [string tolower [lindex $words 0]] $words
        }
    }
    return $found
}

# Sum the capacitance on each net
proc totals {found} {
    set sums [dict create]
    dict for {name words} $found {
        if {[string index $name 0] ne "c"} continue
        lassign $words -> first second value
        foreach net [list $first $second] {
            dict set sums $net [expr {([dict exists $sums $net] ? [dict get $sums $net] : 0.0) + $value}]
        }
    }
    return $sums
}

set scratch [file join /tmp probe_test_[pid]]
file mkdir $scratch

# A cut by nets moves the gate of each MOS on y whose drain or source is on x, and no other
lassign [run tclsh scripts/probe.tcl cell tests/cases/probe_flat.sp $scratch/cut.sp flat flat_probe cut:y:mos@x] \
    status output
check "cut by nets runs" [expr {$status == 0}] "exit $status: $output"
set found [elements $scratch/cut.sp]
foreach {device gate} {x0 probe_cut x1 probe_cut x2 probe_cut x3 y} {
    set read [lindex [dict get $found $device] 2]
    check "$device has its gate on $gate" [expr {$read eq $gate}] "gate on $read"
}
check "cut adds its 0 V source" [expr {[dict exists $found vprobe_cut] && \
    [lrange [dict get $found vprobe_cut] 1 2] eq {y probe_cut}}] "sources [dict keys $found]"

# Lumping moves the couplings under 0.5 fF to vss and keeps every net's total
lassign [run tclsh scripts/probe.tcl cell tests/cases/probe_flat.sp $scratch/lump.sp flat flat_probe \
    -lump 5e-16 cut:y:mos@x] status output
check "lumping runs" [expr {$status == 0}] "exit $status: $output"
set before [totals [elements tests/cases/probe_flat.sp]]
set lumped [elements $scratch/lump.sp]
set after [totals $lumped]
foreach net {x y z} {
    set read [expr {[dict exists $after $net] ? [dict get $after $net] : 0}]
    check "$net keeps [format %.2g [dict get $before $net]] F" [within $read [dict get $before $net] 1e-6] "reads $read F"
}
check "couplings under the limit are gone" [expr {![dict exists $lumped c0] && ![dict exists $lumped c1] \
    && ![dict exists $lumped c4]}] "kept [dict keys $lumped]"
check "coupling over the limit stays" [dict exists $lumped c2] "kept [dict keys $lumped]"
check "capacitor to vss stays" [dict exists $lumped c3] "kept [dict keys $lumped]"
set toground 0
dict for {name words} $lumped {
    if {[string match clump* $name] && [lindex $words 2] eq "vss"} {incr toground}
}
check "x, y, z and vdd each get one lumped capacitor" [expr {$toground == 4}] "$toground lumped capacitors"

# A cut that finds no device, a bad limit and a garbled capacitor must fail and write nothing
foreach {name arguments} {
    "cut without a device" {tests/cases/probe_flat.sp $scratch/none.sp flat flat_probe cut:z:mos@y}
    "limit that is no number" {tests/cases/probe_flat.sp $scratch/none.sp flat flat_probe -lump half cut:y:mos@x}
    "garbled capacitor" {tests/cases/probe_garbled.sp $scratch/none.sp flat flat_probe -lump 5e-16 cut:y:mos@x}
} {
    lassign [run tclsh scripts/probe.tcl cell {*}[subst $arguments]] status output
    check "$name fails" [expr {$status != 0 && ![file exists $scratch/none.sp]}] "exit $status: $output"
}

file delete -force $scratch
finish
