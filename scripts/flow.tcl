#!/usr/bin/env tclsh
# Sequencer flow

set root [file normalize [file dirname [info script]]/..]
source $root/scripts/flow_read.tcl

set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)/orfs]
} else {
    set work [file normalize build/flow]
}
set results $work/results/ihp-sg13g2/matkap_seq/base

proc fail {message} {
    puts "flow: FAIL: $message"
    exit 1
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
cd $work

# Run the stock flow stage by stage
# make runs in the work folder, so that nothing is written under FLOW_HOME.
set make [list make -f $flow_home/Makefile FLOW_HOME=$flow_home \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]
set start [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    puts "flow: running $stage"
    flush stdout
    if {[catch {exec {*}$make $stage >>& $work/make.log} message]} {
        puts [exec tail -n 20 $work/make.log]
        fail "stage $stage stopped, see $work/make.log"
    }
}
puts "flow: stock flow done in [expr {[clock seconds] - $start}] s"

# Check the final database and time each corner alone
set ::env(FLOW_HOME)    $flow_home
set ::env(FLOW_RESULTS) $results
set ::env(FLOW_SDC)     $root/flow/matkap_seq.sdc
foreach step {check slow fast} {
    puts "flow: running the $step session"
    flush stdout
    set ::env(FLOW_STEP)   $step
    set ::env(FLOW_REPORT) $work/$step.rpt
    if {[catch {exec openroad -exit -no_init -threads 1 $root/scripts/flow_session.tcl \
            >& $work/$step.log} message]} {
        puts [exec tail -n 20 $work/$step.log]
        fail "the $step session stopped, see $work/$step.log"
    }
}

# Read the figures
set figures {}
if {[catch {
    lappend figures violations [flow::violations [flow::read_report $work/check.rpt]]
    foreach corner {slow fast} {
        foreach {name type} {setup max hold min} {
            set text [flow::read_report $work/${corner}_$name.rpt]
            lappend figures ${name}_slack_${corner}_ns [flow::worst_slack $text $type]
        }
    }
} message]} {
    fail $message
}
foreach {name value} $figures {
    puts "$name = $value"
}
