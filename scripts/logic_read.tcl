# Logic bench readers

# Read a simulation log, which must exist
proc read_log {path} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the count that a testbench prints last, as "figure = N", from the text of its run
# The run must have started, printed the figure once as a whole number, reached $finish after it,
# and printed exactly one report line (starting with tag and marker) for each count.
proc read_count {text tag marker figure} {
    if {[string trim $text] eq ""} {
        error "$tag: the simulation printed nothing"
    }
    set started 0
    set value ""
    set figures 0
    set finished 0
    set reports 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "$tag: starting*" $line]} {
            set started 1
        } elseif {[string match "$tag: $marker*" $line]} {
            incr reports
        } elseif {[regexp "^$figure\\s*=" $line]} {
            incr figures
            if {![regexp "^$figure = (\\d+)\$" $line -> value]} {
                error "$tag: garbled figure line: $line"
            }
            if {!$started} {
                error "$tag: figure before the start of the run"
            }
        } elseif {[regexp {\$finish called at} $line] && $figures > 0} {
            set finished 1
        }
    }
    if {!$started} {
        error "$tag: the run never started"
    }
    if {$figures == 0} {
        error "$tag: no $figure line, the simulation ended early"
    }
    if {$figures > 1} {
        error "$tag: $figure printed $figures times"
    }
    if {!$finished} {
        error "$tag: the simulation did not reach \$finish after $figure"
    }
    if {$reports != $value} {
        error "$tag: $figure = $value, but $reports lines report one"
    }
    return [scan $value %d]
}

# Read the failures of the self-checking bench
proc read_logic_failures {text} {
    read_count $text logic_tb FAIL failures
}

# Read the unknown outputs of the reset test
proc read_unknown_outputs {text} {
    read_count $text reset_tb "unknown output" unknown_outputs
}

# Return the report lines of a run, one per count
proc report_lines {text tag marker} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$tag: $marker*" $line]} {
            lappend lines [string trimright $line]
        }
    }
    return $lines
}
