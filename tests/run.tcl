# Measurement tests

# Read the listed misses, one "FILE: CASE  reason" a line
set misses [dict create]
set channel [open tests/misses]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+): (.+?)  +(\S.*)$} $line -> file name reason]} {
        dict set misses "$file: $name" $reason
    }
}
close $channel

# Run every test file and sort its failures
set files [lsort [glob -nocomplain tests/test_*.tcl]]
if {[llength $files] == 0} {
    puts "tests: no test files"
    exit 1
}
set failed {}
set listed {}
set passed 0
foreach file $files {
    set tag [file rootname [file tail $file]]
    puts "tests: running $file"
    set status 0
    if {[catch {exec tclsh $file 2>@1} output options]} {
        set status 1
    }
    puts $output
    set fails 0
    set passes 0
    foreach line [split $output \n] {
        if {[regexp {^\S+: pass: (.+)$} $line]} {
            incr passes
        } elseif {[regexp {^\S+: FAIL: (.+?)(?: \(.*\))?$} $line -> name]} {
            incr fails
            if {[dict exists $misses "$tag: $name"]} {
                lappend listed "$tag: $name"
            } else {
                lappend failed "$tag: $name"
            }
        }
    }

    # A file that stops without a verdict, or passes nothing, fails as a whole
    if {($status != 0 && $fails == 0) || $passes + $fails == 0} {
        lappend failed "$tag: ended without its verdicts"
    }
    incr passed $passes
}

# Report the listed misses and the failures
foreach name $listed {
    puts "tests: listed miss: $name ([dict get $misses $name])"
}
foreach name $failed {
    puts "tests: FAIL: $name"
}
puts "tests: $passed passed, [llength $listed] listed misses, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
