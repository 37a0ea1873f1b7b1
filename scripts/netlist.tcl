# Netlist file reading and writing
# The script that sources this file defines fail.

# Read a netlist and join its continuation lines
proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot open $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Write lines through a temporary file, so that a failed run leaves no partial output
proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
}
