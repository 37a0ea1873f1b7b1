# Run cost table tests

set testname test_run_cost
source [file join [file dirname [info script]] helpers.tcl]

# Build a run tree with known times: {bench run start end ...}
proc tree {root runs} {
    file delete -force $root
    foreach {bench run start end} $runs {
        set dir $root/$bench/$run
        file mkdir $dir
        foreach {name time} [list run.log.cmd $start run.sp $start run.log $end] {
            close [open $dir/$name w]
            file mtime $dir/$name $time
        }
    }
}

set root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] run_cost_test.[pid]]
puts "$testname: writing run trees under $root"

# Two benches, the longest run first in one and last in the other
tree $root {
    ac typ 1000 1100  ac typ_sample_1 1000 1030  ac slow 1000 1010
    wake typ 2000 2005  wake slow 2000 2600
}
lassign [run tclsh scripts/run_cost.tcl $root] status output
check "known sums and longest runs" [expr {$status == 0 &&
    [string match "*| wake | 2 | 10.1 min | 600 s |*" $output] &&
    [string match "*| ac | 3 | 2.3 min | 100 s |*" $output] &&
    [string first "| wake |" $output] < [string first "| ac |" $output]}] $output
check "total of every run" [string match "*Total: 12 run-minutes*" $output] $output

# A run folder without its command file, and a missing tree, must fail
tree $root {ac typ 1000 1100}
file delete $root/ac/typ/run.log.cmd
lassign [run tclsh scripts/run_cost.tcl $root] status output
check "run without command file fails" [expr {$status != 0}] "exit $status"
lassign [run tclsh scripts/run_cost.tcl $root/nothing] status output
check "missing tree fails" [expr {$status != 0}] "exit $status"

file delete -force $root
finish
