# Run time of each bench in a sign-off run

set spec [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/matkap/spec"}]
if {![file isdirectory $spec]} {
    puts stderr "run_cost: no folder $spec"
    exit 1
}

# Time each run folder from its command file to its newest file
set rows {}
set total 0
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set sum 0
    set longest 0
    set runs 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set commands [glob -nocomplain -directory $run *.log.cmd]
        if {[llength $commands] == 0} {
            puts stderr "run_cost: no command file in $run"
            exit 1
        }
        set start [tcl::mathfunc::min {*}[lmap file $commands {file mtime $file}]]
        set end [tcl::mathfunc::max {*}[lmap file [glob -directory $run *] {file mtime $file}]]
        set seconds [expr {$end - $start}]
        incr sum $seconds
        set longest [expr {max($longest, $seconds)}]
        incr runs
    }
    if {$runs == 0} continue
    lappend rows [list [file tail $bench] $runs $sum $longest]
    incr total $sum
}

# Print the benches from the longest sum down
puts "| Bench | Runs | Sum of run times | Longest run |"
puts "|---|---|---|---|"
foreach row [lsort -integer -decreasing -index 2 $rows] {
    lassign $row name runs sum longest
    puts [format "| %s | %d | %.1f min | %d s |" $name $runs [expr {$sum / 60.0}] $longest]
}
puts [format "\nTotal: %.0f run-minutes" [expr {$total / 60.0}]]
