#!/usr/bin/env tclsh
# Logic bench reader tests

source [file join [file dirname [info script]] .. scripts logic_read.tcl]

set testname test_logic
source [file join [file dirname [info script]] helpers.tcl]

# Read one case file with one reader, and return {status value}
proc attempt {reader file} {
    if {[catch {$reader [read_log tests/cases/$file]} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Counts with known answers
puts "test_logic: running the logs with known counts"
foreach {reader file expected} {
    read_logic_failures  logic_clean.log       0
    read_logic_failures  logic_three.log       3
    read_unknown_outputs logic_reset_clean.log 0
    read_unknown_outputs logic_reset_two.log   2
} {
    lassign [attempt $reader $file] status value
    check "$file reads $expected" [expr {$status eq "ok" && $value eq $expected}] "$status $value"
}

# A count that disagrees with its report lines, a swapped figure, a cut or garbled log must fail
puts "test_logic: running the broken logs"
foreach {reader file what} {
    read_logic_failures  logic_miscount.log       "failure count one short of its lines"
    read_unknown_outputs logic_reset_miscount.log "unknown count one short of its lines"
    read_unknown_outputs logic_three.log          "bench log read as the reset test"
    read_logic_failures  logic_reset_two.log      "reset log read as the bench"
    read_unknown_outputs logic_reset_swapped.log  "reset test printing the bench's figure"
    read_logic_failures  logic_early.log          "bench cut short"
    read_logic_failures  logic_run_limit.log      "bench stopped at its run limit"
    read_unknown_outputs logic_reset_early.log    "reset test cut short"
    read_logic_failures  logic_unfinished.log     "figure without \$finish"
    read_logic_failures  logic_garbled.log        "garbled figure"
    read_logic_failures  logic_negative.log       "negative figure"
    read_logic_failures  logic_twice.log          "figure printed twice"
    read_logic_failures  logic_empty.log          "empty log"
    read_unknown_outputs logic_empty.log          "empty reset log"
    read_logic_failures  logic_no_such.log        "missing log"
} {
    lassign [attempt $reader $file] status value
    check "$what fails" [expr {$status eq "error"}] "read $value"
}

# The bench stops before simulating when the kit is missing
puts "test_logic: running scripts/logic_bench.tcl without a kit"
set status [catch {exec env PDK_ROOT=/nokit tclsh scripts/logic_bench.tcl 2>@1} output]
check "bench without a kit fails" [expr {$status != 0 && ![regexp -line {^failures = } $output]}] \
    "exit $status"

finish
