#!/usr/bin/env tclsh
# Loop probe variants of cell netlists

proc fail {message} {
    puts stderr "probe: error: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh probe.tcl cell INPUT OUTPUT CELL NEWNAME ?-lump FARADS? LABEL:NET:TERMINAL\[,TERMINAL\]..."
    puts stderr "       where TERMINAL is DEVICE.PIN, or mos@NET for every MOS gate on the cut's net"
    puts stderr "       whose drain or source is on NET (extracted netlists, whose devices are renumbered),"
    puts stderr "       and -lump moves every coupling capacitor under FARADS to vss at both of its nets"
    puts stderr "       tclsh probe.tcl level INPUT OUTPUT CELL=NEWCELL..."
    exit 2
}

source [file join [file dirname [info script]] netlist.tcl]

# Split an element line into its nodes and model, ahead of the first parameter
proc element_fields {line} {
    set words [regexp -all -inline {\S+} $line]
    set head {}
    foreach word $words {
        if {[string first = $word] >= 0} break
        lappend head $word
    }
    return [list $head [lrange $words [llength $head] end]]
}

# Pin positions of the kit's MOS subcircuits
set pin_index {d 1 g 2 s 3 b 4}

# Move the gate of every MOS whose gate is on net and whose drain or source is on channel
proc cut_by_nets {body cell net channel forward} {
    set found 0
    for {set row 0} {$row < [llength $body]} {incr row} {
        lassign [element_fields [lindex $body $row]] head params
        if {[llength $head] != 6 || ![regexp -nocase {^sg13_\w+_[np]mos$} [lindex $head end]]} continue
        lassign $head name drain gate source
        if {![string equal -nocase $gate $net]} continue
        if {![string equal -nocase $drain $channel] && ![string equal -nocase $source $channel]} continue
        lset head 2 $forward
        lset body $row [join [concat $head $params]]
        incr found
    }
    if {!$found} {
        fail "no MOS of $cell has its gate on $net and its drain or source on $channel"
    }
    puts "probe: $found MOS of $cell with gate $net and channel on $channel"
    return $body
}

# Move each coupling capacitor under limit to vss at both of its nets, one capacitor a net
proc lump_couplings {body limit} {
    set kept {}
    set lumped [dict create]
    set count 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4 && [string match -nocase c* [lindex $words 0]]} {
            lassign $words name first second value
            if {![string is double -strict $value]} {
                fail "capacitor $name has the value $value, not a number in farads"
            }
            if {$value < $limit && "vss" ni [list $first $second]} {
                foreach net [list $first $second] {
                    if {![dict exists $lumped $net]} {
                        dict set lumped $net 0.0
                    }
                    dict set lumped $net [expr {[dict get $lumped $net] + $value}]
                }
                incr count
                continue
            }
        }
        lappend kept $line
    }
    set index 0
    dict for {net value} $lumped {
        lappend kept "clump[incr index] $net vss [format %.4e $value]"
    }
    puts "probe: moved $count coupling capacitors under $limit F to vss on $index nets"
    return $kept
}

# Copy one cell under a new name, with a 0 V source and a 0 A source at each cut
proc make_cell {input output cell newname cuts {lump {}}} {
    global pin_index
    set lines [read_lines $input]

    # Collect the subcircuits of the file
    set blocks [dict create]
    set order {}
    set current {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            lappend order $current
            dict set blocks $current [list $line]
        } elseif {$current ne {}} {
            dict lappend blocks $current $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set current {}
            }
        }
    }
    set cell [string tolower $cell]
    if {![dict exists $blocks $cell]} {
        fail "$input holds no subcircuit $cell"
    }

    # Rename the children too, so that a cell of the same name elsewhere is never taken
    set renames [dict create $cell $newname]
    foreach name $order {
        if {$name ne $cell} {
            dict set renames $name ${newname}_$name
        }
    }

    # Apply each cut to the cell's own lines
    set body [lrange [dict get $blocks $cell] 1 end-1]
    if {$lump ne {}} {
        set body [lump_couplings $body $lump]
    }
    set added {}
    foreach cut $cuts {
        set parts [split $cut :]
        if {[llength $parts] != 3} {
            fail "cut $cut is not LABEL:NET:DEVICE.PIN"
        }
        lassign $parts label net terminals
        set forward probe_$label
        foreach terminal [split $terminals ,] {
            if {[regexp {^mos@(\S+)$} $terminal -> channel]} {
                set body [cut_by_nets $body $cell $net $channel $forward]
                continue
            }
            if {![regexp {^([^.]+)\.(\w+)$} $terminal -> device pin]} {
                fail "terminal $terminal of cut $label is neither DEVICE.PIN nor mos@NET"
            }
            if {[dict exists $pin_index $pin]} {
                set index [dict get $pin_index $pin]
            } elseif {[string is integer -strict $pin]} {
                set index $pin
            } else {
                fail "pin $pin of $device is neither d, g, s, b nor a number"
            }
            set found 0
            for {set row 0} {$row < [llength $body]} {incr row} {
                set line [lindex $body $row]
                lassign [element_fields $line] head params
                if {![string equal -nocase [lindex $head 0] $device]} continue
                if {$index >= [llength $head] - 1} {
                    fail "$device has no pin $pin"
                }
                if {![string equal -nocase [lindex $head $index] $net]} {
                    fail "$device.$pin is on [lindex $head $index], not on $net"
                }
                lset head $index $forward
                lset body $row [join [concat $head $params]]
                set found 1
            }
            if {!$found} {
                fail "no device $device in $cell"
            }
        }
        lappend added "vprobe_$label $net $forward dc 0 ac 0"
        lappend added "iprobe_$label 0 $net dc 0 ac 0"
        puts "probe: $newname breaks $net at $terminals ($label)"
    }

    # Write the renamed cell and its renamed children
    set out [list "* Probe variant of $cell from [file tail $input]"]
    foreach name $order {
        set block [dict get $blocks $name]
        if {$name eq $cell} {
            set block [concat [list [lindex $block 0]] $body $added [list [lindex $block end]]]
        }
        foreach line $block {
            lappend out [rename_line $line $renames]
        }
    }
    write_lines $output $out
    puts "probe: wrote $output"
}

# Replace subcircuit names in a .subckt line or an instance line
proc rename_line {line renames} {
    if {[regexp -nocase {^(\s*\.subckt\s+)(\S+)(.*)$} $line -> lead name rest]} {
        set key [string tolower $name]
        if {[dict exists $renames $key]} {
            return "$lead[dict get $renames $key]$rest"
        }
        return $line
    }
    if {[regexp -nocase {^\s*x} $line]} {
        lassign [element_fields $line] head params
        set key [string tolower [lindex $head end]]
        if {[dict exists $renames $key]} {
            lset head end [dict get $renames $key]
            return [join [concat $head $params]]
        }
    }
    return $line
}

# Copy a hand-written level with some of its cells replaced
proc make_level {input output pairs} {
    set renames [dict create]
    foreach pair $pairs {
        if {![regexp {^([^=]+)=([^=]+)$} $pair -> old new]} {
            fail "$pair is not CELL=NEWCELL"
        }
        dict set renames [string tolower $old] $new
    }
    set used [dict create]
    set out [list "* Copy of [file tail $input] with [join $pairs {, }]"]
    foreach line [read_lines $input] {
        if {[regexp -nocase {^\s*x} $line]} {
            set key [string tolower [lindex [lindex [element_fields $line] 0] end]]
            if {[dict exists $renames $key]} {
                dict set used $key 1
            }
            lappend out [rename_line $line $renames]
        } else {
            lappend out $line
        }
    }
    foreach key [dict keys $renames] {
        if {![dict exists $used $key]} {
            fail "$input instantiates no $key"
        }
    }
    write_lines $output $out
    puts "probe: wrote $output"
}

# Dispatch on the mode
if {[llength $argv] < 4} usage
set arguments [lassign $argv mode input output]
switch -- $mode {
    cell {
        if {[llength $arguments] < 3} usage
        set cuts [lassign $arguments cell newname]
        set lump {}
        if {[lindex $cuts 0] eq "-lump"} {
            set lump [lindex $cuts 1]
            if {![string is double -strict $lump] || $lump <= 0} {
                fail "-lump needs a capacitance in farads, not '$lump'"
            }
            set cuts [lrange $cuts 2 end]
        }
        if {[llength $cuts] == 0} usage
        make_cell $input $output $cell $newname $cuts $lump
    }
    level {
        make_level $input $output $arguments
    }
    default usage
}
