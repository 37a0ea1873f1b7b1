#!/usr/bin/env tclsh
# Largest output noise contributors

proc fail {message} {
    puts stderr "noise_contributors: error: $message"
    exit 1
}

# Read the integrated noise of every generator, as ngspice printed it
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [file join $folder [expr {$argc > 0 ? [lindex $argv 0] : "noise_integrated.txt"}]]
if {[catch {open $path r} channel]} {
    fail "cannot open $path"
}
set entries {}
set names [dict create]
set total {}
foreach line [split [read $channel] \n] {
    if {[regexp {^onoise_total_(.+?)\s+=\s+(\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "$name has no number: $value"
        }
        lappend entries $name $value
        dict set names $name 1
    } elseif {[regexp {^onoise_total\s+=\s+(\S+)$} $line -> value]} {
        set total $value
    }
}
close $channel
if {$total eq {} || [llength $entries] == 0} {
    fail "$path holds no integrated noise"
}
puts "noise_contributors: read [expr {[llength $entries]/2}] entries from [file tail $path]"

# Give each generator to the device whose own entry heads its name
set owners [dict create]
set devices [dict create]
foreach {name value} $entries {
    set owner $name
    set stem $name
    while {[regexp {^(.*)[_ ][^_ ]*$} $stem -> stem]} {
        if {[dict exists $names $stem]} {
            set owner $stem
            dict set devices $stem 1
            break
        }
    }
    dict set owners $name $owner
}

# Add the generators' power up by device
set power [dict create]
foreach {name value} $entries {
    if {[dict exists $devices $name]} continue
    set owner [dict get $owners $name]
    if {![dict exists $power $owner]} {
        dict set power $owner 0.0
    }
    dict set power $owner [expr {[dict get $power $owner] + $value*$value}]
}

# Print the five largest, by instance path
set ranked [lsort -real -decreasing -stride 2 -index 1 $power]
set covered 0.0
foreach {name value} $ranked {
    set covered [expr {$covered + $value}]
}
puts [format "noise_contributors: the devices add up to %.1f uV of %.1f uV" \
    [expr {1e6*sqrt($covered)}] [expr {1e6*$total}]]
set rank 1
foreach {name value} [lrange $ranked 0 9] {
    regsub {^n\.} $name {} instance
    regsub {\.[^.]+$} $instance {} instance
    puts [format "noise contributor %d: %s %.1f uV" $rank $instance [expr {1e6*sqrt($value)}]]
    incr rank
}
