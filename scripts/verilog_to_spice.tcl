#!/usr/bin/env tclsh
# Verilog netlist to SPICE subcircuit

proc fail {message} {
    if {[info exists ::escaped]} { set message [unescape $message] }
    puts stderr "verilog_to_spice: error: $message"
    exit 1
}

proc note {message} {
    puts "verilog_to_spice: $message"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh verilog_to_spice.tcl NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv verilog_file spice_file

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cell_file $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

source [file join [file dirname [info script]] netlist.tcl]

# Read the pin order of every kit cell
proc read_cells {path} {
    if {![file readable $path]} {
        fail "cannot open the std-cell SPICE file $path"
    }
    set lines [read_lines $path]

    set cells [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set order {}
            foreach pin $pins {
                if {[string first = $pin] >= 0} break
                lappend order $pin
            }
            dict set cells $name $order
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in $path"
    }
    return $cells
}

# Restore the escaped identifiers in a name or message
proc unescape {text} {
    while {[regexp {@ESC([0-9]+)@} $text match index]} {
        set text [string map [list $match "\\[lindex $::escaped $index]"] $text]
    }
    return $text
}

# Map a Verilog identifier onto a SPICE node name
proc spice_name {name} {
    set name [unescape $name]
    if {[string first {[} $name] >= 0} {
        fail "bus bit '$name' found; split the buses into single nets before writing the netlist"
    }
    regsub -all {[^A-Za-z0-9_]} $name _ clean
    return $clean
}

# Split the netlist into statements
proc read_statements {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot open the netlist $path"
    }
    set text [read $channel]
    close $channel

    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text

    # Escaped identifiers end at white space and may hold ';' or '('
    set escaped {}
    while {[regexp -indices {\\(\S+)} $text -> range]} {
        lassign $range first last
        set name [string range $text $first $last]
        set index [lsearch -exact $escaped $name]
        if {$index < 0} {
            set index [llength $escaped]
            lappend escaped $name
        }
        set text [string replace $text [expr {$first - 1}] $last "@ESC${index}@"]
    }
    set ::escaped $escaped

    set statements {}
    foreach raw [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $raw " "]]
        if {$statement eq ""} continue
        lappend statements $statement
    }
    return $statements
}

note "reading cell pins from $cell_file"
set cells [read_cells $cell_file]

note "reading $verilog_file"
set statements [read_statements $verilog_file]

set module ""
set ports {}
set nets [dict create]
set aliases [dict create]
set instances {}

# Parse the module
foreach statement $statements {
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        if {$module eq ""} { fail "endmodule without module" }
        set statement [string trim $rest]
        if {$statement eq ""} continue
        fail "more than one module in $verilog_file (found '$statement')"
    }

    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name port_text]} {
        if {$module ne ""} { fail "more than one module in $verilog_file" }
        set module $name
        foreach port [split $port_text ,] {
            set port [string trim $port]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
                fail "cannot read port '$port' of module $module"
            }
            lappend ports $port
        }
        continue
    }

    if {$module eq ""} {
        fail "statement before the module header: '$statement'"
    }

    if {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind names]} {
        if {[string first {[} $names] >= 0} {
            fail "bus declaration '$statement'; split the buses into single nets before writing the netlist"
        }
        foreach name [split $names ,] {
            set name [string trim $name]
            if {$name eq ""} { fail "empty name in '$statement'" }
            dict set nets $name [spice_name $name]
        }
        continue
    }

    if {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement -> left right]} {
        if {![dict exists $nets $left] || ![dict exists $nets $right]} {
            fail "cannot resolve '$statement'; only an assign between two declared nets is supported"
        }
        dict set aliases $left $right
        continue
    }
    if {[string match "assign*" $statement]} {
        fail "cannot resolve '$statement'"
    }

    if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connection_text]} {
        if {![dict exists $cells $cell]} {
            fail "unknown cell '$cell' (instance $instance); it has no .subckt in $::cell_file"
        }
        set connections [dict create]
        set connection_text [string trim $connection_text]
        if {$connection_text ne ""} {
            foreach connection [split $connection_text ,] {
                set connection [string trim $connection]
                if {![regexp {^\.(\S+)\s*\(\s*(.*?)\s*\)$} $connection -> pin net]} {
                    fail "cannot read connection '$connection' of instance $instance; only named connections are supported"
                }
                if {$net eq ""} {
                    fail "pin $pin of instance $instance ($cell) is left open"
                }
                if {![dict exists $nets $net]} {
                    if {[string first {[} $net] >= 0} {
                        fail "bus bit '$net' on pin $pin of instance $instance; split the buses into single nets before writing the netlist"
                    }
                    fail "net '$net' on pin $pin of instance $instance ($cell) is not declared (a constant must be tied with a tie cell)"
                }
                if {[dict exists $connections $pin]} {
                    fail "pin $pin of instance $instance connected twice"
                }
                dict set connections $pin $net
            }
        }
        lappend instances [list $cell $instance $connections]
        continue
    }

    fail "cannot parse '$statement'"
}

if {$module eq ""} {
    fail "no module found in $verilog_file"
}

# Resolve aliases onto one node each
proc resolve {net} {
    set seen {}
    while {[dict exists $::aliases $net]} {
        if {$net in $seen} { fail "assign loop through net $net" }
        lappend seen $net
        set net [dict get $::aliases $net]
    }
    return $net
}

set node_of [dict create]
set root_port [dict create]
foreach port $ports {
    if {![dict exists $nets $port]} { fail "port $port is not declared" }
    set root [resolve $port]
    if {[dict exists $root_port $root]} {
        fail "ports [dict get $root_port $root] and $port are the same net; a subcircuit cannot short two of its pins"
    }
    dict set root_port $root $port
}
dict for {name clean} $nets {
    set root [resolve $name]
    if {[dict exists $root_port $root]} {
        dict set node_of $name [dict get $root_port $root]
    } else {
        dict set node_of $name [dict get $nets $root]
    }
}

# Check that cleaned names stay unique
set owner [dict create]
dict for {name node} $node_of {
    set root [resolve $name]
    if {[dict exists $owner $node] && [dict get $owner $node] ne $root} {
        fail "nets [dict get $owner $node] and $root both become SPICE node $node"
    }
    dict set owner $node $root
}
foreach supply {vddl vss} {
    if {[dict exists $owner $supply]} {
        fail "net $supply in the netlist clashes with the supply pin of the same name"
    }
}

# Write the subcircuit
set lines {}
set instance_names [dict create]
foreach entry $instances {
    lassign $entry cell instance connections
    set order [dict get $cells $cell]
    set nodes {}
    foreach pin $order {
        switch -- $pin {
            VDD { lappend nodes vddl }
            VSS { lappend nodes vss }
            default {
                if {![dict exists $connections $pin]} {
                    fail "instance $instance ($cell) has no connection for pin $pin"
                }
                lappend nodes [dict get $node_of [dict get $connections $pin]]
                dict unset connections $pin
            }
        }
    }
    if {[dict size $connections] > 0} {
        fail "instance $instance ($cell) connects pins [dict keys $connections] that the cell does not have"
    }
    set name X[spice_name $instance]
    if {[dict exists $instance_names $name]} {
        fail "instances $instance and [dict get $instance_names $name] both become $name"
    }
    dict set instance_names $name $instance
    lappend lines "$name [join $nodes] $cell"
}

if {[catch {open $spice_file w} channel]} {
    fail "cannot write $spice_file"
}
puts $channel "* Generated by scripts/verilog_to_spice.tcl from [file tail $verilog_file]"
puts $channel ".subckt $module [join $ports] vddl vss"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module"
close $channel

note "wrote $spice_file: subckt $module, [llength $lines] cells"
