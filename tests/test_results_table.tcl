#!/usr/bin/env tclsh
# Results table tests

set testname test_results_table
source [file join [file dirname [info script]] helpers.tcl]

# Read the table lines of the rows that the test values name
proc table {file} {
    global testname
    puts "$testname: running scripts/results_table.tcl $file"
    lassign [run tclsh scripts/results_table.tcl $file] status output
    set lines [dict create]
    foreach line [split $output \n] {
        set cells [split $line |]
        set row [string trim [lindex $cells 1]]
        if {$row in {ratio ratio_mismatch cutoff_wide}} {
            dict set lines $row [lmap cell [lrange $cells 2 6] {string trim $cell}]
        }
    }
    list $status $lines
}

# Known values in the order of the run and in reverse, rows and corners alike
set expected {
    ratio {{>= 0.097, <= 0.103} {} 0.09957 0.0997 0.09962}
    ratio_mismatch {{>= 0.097, <= 0.103} {} {0.09871 to 0.1003 (3 samples)} {} {}}
    cutoff_wide {{>= 32500, <= 67500} Hz 5.023e+04 4.701e+04 5.399e+04}
}
foreach order {forward reverse} {
    lassign [table tests/cases/values_$order.csv] status lines
    check "table runs, $order order" [expr {$status == 0}] "exit $status"
    foreach {row cells} $expected {
        set read [expr {[dict exists $lines $row] ? [dict get $lines $row] : "missing"}]
        check "$row, $order order" [expr {$read eq $cells}] "read $read"
    }
}

# A missing file, an empty one, one without its header, a short line and a word for a value must fail
foreach {file what} {
    no_such_file "missing file"
    values_empty "empty file"
    values_no_header "file without its header"
    values_short_line "line of two fields"
    values_word "word for a value"
} {
    lassign [table tests/cases/$file.csv] status lines
    check "$what fails" [expr {$status != 0}] "exit $status"
}

finish
