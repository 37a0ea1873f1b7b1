#!/usr/bin/env tclsh
# Flow report reading tests

source scripts/flow_read.tcl

set failures 0
set cases tests/cases

proc check {name ok detail} {
    global failures
    if {$ok} {
        puts "test_flow: pass: $name"
    } else {
        puts "test_flow: FAIL: $name ($detail)"
        incr failures
    }
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) <= 1e-6}
}

# Read one case with a reader and return its value or the error
proc attempt {reader file args} {
    if {[catch {$reader [flow::read_report $file] {*}$args} result]} {
        return [list error $result]
    }
    list value $result
}

# Worst slacks with known answers, in both orders
puts "test_flow: running the slack cases"
foreach {file type expected} {
    flow_setup_worst_first.rpt max 3.215
    flow_setup_worst_last.rpt max 3.215
    flow_hold_worst_first.rpt min 0.087
    flow_hold_worst_last.rpt min 0.087
    flow_setup_violated.rpt max -0.083
    flow_hold_ps.rpt min 0.1452
} {
    lassign [attempt flow::worst_slack $cases/$file $type] kind value
    check "$file gives $expected ns" [expr {$kind eq "value" && [near $value $expected]}] "$kind $value"
}

# A hold report read for setup, and the reverse, must fail
foreach {file type} {flow_hold_worst_first.rpt max flow_setup_worst_first.rpt min} {
    lassign [attempt flow::worst_slack $cases/$file $type] kind value
    check "$file read as $type fails" [expr {$kind eq "error"}] "read $value"
}

# Broken timing reports must fail
foreach {file what} {
    flow_no_such.rpt "missing report"
    flow_empty.rpt "empty report"
    flow_setup_garbled.rpt "garbled slack"
    flow_setup_truncated.rpt "report without its worst slack"
    flow_setup_verdict.rpt "slack against its verdict"
    flow_setup_no_units.rpt "report without units"
    flow_setup_warning.rpt "unconstrained endpoints"
} {
    lassign [attempt flow::worst_slack $cases/$file max] kind value
    check "$what fails" [expr {$kind eq "error"}] "read $value"
}

# Violation counts with known sums
puts "test_flow: running the violation cases"
foreach {file expected} {
    flow_check_counts.rpt 6
    flow_check_reordered.rpt 6
    flow_check_clean.rpt 0
} {
    lassign [attempt flow::violations $cases/$file] kind value
    check "$file gives $expected" [expr {$kind eq "value" && $value eq $expected}] "$kind $value"
}

# Broken check reports must fail
foreach {file what} {
    flow_no_such.rpt "missing check report"
    flow_empty.rpt "empty check report"
    flow_check_missing_line.rpt "check report without unrouted nets"
    flow_check_garbled.rpt "garbled count"
    flow_check_twice.rpt "count given twice"
    flow_setup_worst_first.rpt "timing report read as a check report"
} {
    lassign [attempt flow::violations $cases/$file] kind value
    check "$what fails" [expr {$kind eq "error"}] "read $value"
}

# A flow that can't start must stop the script without figures
puts "test_flow: running scripts/flow.tcl without a flow"
set work [file join /tmp test_flow_[pid]]
file mkdir $work
set status 0
if {[catch {
    exec env FLOW_HOME=$cases/no_such_flow SIGNOFF_DIR=$work tclsh scripts/flow.tcl 2>@1
} output]} {
    set status 1
}
file delete -force $work
check "flow without its Makefile fails" \
    [expr {$status != 0 && ![regexp -line {^\w+ = } $output]}] "exit $status"

if {$failures > 0} {
    puts "test_flow: $failures failed"
    exit 1
}
puts "test_flow: all passed"
