#!/usr/bin/env tclsh
# Shared operating point tests

set testname test_nodeset
source [file join [file dirname [info script]] helpers.tcl]

# Read the node list that the lister writes for the control section
proc listed {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {set opnodes = \( (.*) \)} $text -> nodes]} {
        return missing
    }
    return $nodes
}

# The lister walks the hierarchy below the instance, leaves kit devices and probe nets out,
# and numbers the parameters in the order of the list
set scratch [file join /tmp nodeset_test_[pid]]
file mkdir $scratch
lassign [run tclsh scripts/nodeset.tcl $scratch/cells.sp $scratch/cells.ctl xdut top a tests/cases/nodeset_cells.sp] \
    status output
check "lister runs" [expr {$status == 0}] "exit $status: $output"
set nodes [listed $scratch/cells.ctl]
set expected {a xdut.n1 xdut.xl1.mid xdut.xl2.mid}
check "lister lists $expected" [expr {$nodes eq $expected}] "listed $nodes"
set channel [open $scratch/cells.sp]
set deck [read $channel]
close $channel
check "third parameter sets xdut.xl1.mid" [string match "*.param opns3=0\n.nodeset v(xdut.xl1.mid)=\{opns3\}*" $deck] \
    "wrote [string range $deck 0 200]"

# An instance one node short, a missing top cell and a missing file must fail
lassign [run tclsh scripts/nodeset.tcl $scratch/short.sp $scratch/short.ctl xdut top "" tests/cases/nodeset_short.sp] \
    status output
check "instance one node short fails" [expr {$status != 0 && ![file exists $scratch/short.sp]}] "exit $status"
lassign [run tclsh scripts/nodeset.tcl $scratch/none.sp $scratch/none.ctl xdut nosuchcell "" tests/cases/nodeset_cells.sp] \
    status output
check "missing top cell fails" [expr {$status != 0}] "exit $status"
lassign [run tclsh scripts/nodeset.tcl $scratch/gone.sp $scratch/gone.ctl xdut top "" tests/cases/nodeset_absent.sp] \
    status output
check "missing netlist fails" [expr {$status != 0}] "exit $status"
file delete -force $scratch

# The fixture loads each node's voltage into its own parameter, in either order of the list,
# and the next operating point comes from Newton without a second pseudo-transient
foreach {order first second read1 read2} {
    "a first" a b 0.8676 0.6028
    "b first" b a 0.6028 0.8676
} {
    lassign [deck tests/cases/nodeset_divider.sp first=$first second=$second] status output
    check "$order, deck runs" [expr {$status == 0}] "exit $status"
    set found [results $output]
    foreach index {1 2} {
        set read [result $found read$index]
        set expected [set read$index]
        check "$order, parameter $index reads $expected V" [near $read $expected 0.0002] "read $read"
        set newton [result $found newton$index]
        check "$order, Newton gives node $index at $expected V" [near $newton $expected 0.001] "read $newton"
    }
    set starts [regexp -all {Transient op started} $output]
    check "$order, one pseudo-transient" [expr {$starts == 1}] "$starts pseudo-transients"
}

# A node missing from the operating point and an empty list must fail
lassign [deck tests/cases/nodeset_divider.sp first=b second=c] status output
refused "missing node c fails" $status $output
lassign [deck tests/cases/nodeset_empty.sp] status output
refused "empty node list fails" $status $output

finish
