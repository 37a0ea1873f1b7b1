#!/usr/bin/env tclsh
# Loop gain and noise ranking tests

set testname test_loopgain
source [file join [file dirname [info script]] helpers.tcl]

# Read the margins of the loops with known answers
puts "test_loopgain: running tests/cases/loopgain_cases.sp"
lassign [run ngspice -b tests/cases/loopgain_cases.sp] status output
check "loop decks run without error" [expr {$status == 0 && ![regexp {Error} $output]}] "exit $status"
set margins [dict create]
set crossings [dict create]
foreach line [split $output \n] {
    if {[regexp {^loop (\w+): margin (\S+) deg at (\S+) MHz} $line -> loop margin mhz]} {
        dict set margins $loop $margin
        dict set crossings $loop $mhz
    } elseif {[regexp {^loop (\w+): no unity crossing} $line -> loop]} {
        dict set margins $loop none
    } elseif {[regexp {^small_gmax_db = (\S+)} $line -> gain]} {
        dict set margins small_gain $gain
    }
}

# Margins computed from the transfer function of each loop
foreach {loop margin mhz} {
    twopole 51.90 0.7861
    differential 51.90 0.7861
    first 90.59 0.09854
    last 43.89 11.99
} {
    set got [expr {[dict exists $margins $loop] ? [dict get $margins $loop] : "missing"}]
    set at [expr {[dict exists $crossings $loop] ? [dict get $crossings $loop] : 0}]
    check "$loop margin $margin deg at $mhz MHz" \
        [expr {[near $got $margin 0.5] && [near $at $mhz [expr {0.02*$mhz}]]}] "read $got deg at $at MHz"
}
set got [expr {[dict exists $margins small] ? [dict get $margins small] : "missing"}]
set gain [expr {[dict exists $margins small_gain] ? [dict get $margins small_gain] : "missing"}]
check "loop below unity gives its largest gain, -6.02 dB" \
    [expr {$got eq "none" && [near $gain -6.02 0.05]}] "read $got, $gain dB"

# A loop that never crosses unity, and a cut without probes, must stop the run
foreach {deck what} {loopgain_flat.sp "loop above unity everywhere" loopgain_missing.sp "cut without probes"} {
    puts "test_loopgain: running tests/cases/$deck"
    lassign [run ngspice -b tests/cases/$deck] status output
    check "$what fails" [expr {$status != 0}] "exit $status"
}

# Rank the noise of a known set of devices, listed in both orders
foreach order {forward reverse} {
    lassign [run tclsh scripts/noise_contributors.tcl [file normalize tests/cases/noise_rank_$order.txt]] status output
    set ranking {}
    foreach line [split $output \n] {
        if {[regexp {^noise contributor \d+: (\S+) (\S+) uV} $line -> device microvolts]} {
            lappend ranking $device $microvolts
        }
    }
    check "noise ranking, $order order" \
        [expr {$status == 0 && $ranking eq {x1.rb 13.0 x1.ma 5.0 x1.rc 2.0}}] "read $ranking"
}

# A missing or empty noise file must fail
lassign [run tclsh scripts/noise_contributors.tcl [file normalize tests/cases/no_such_file.txt]] status output
check "missing noise file fails" [expr {$status != 0}] "exit $status"
lassign [run tclsh scripts/noise_contributors.tcl [file normalize tests/cases/loopgain_flat.sp]] status output
check "noise file without totals fails" [expr {$status != 0}] "exit $status"

finish
