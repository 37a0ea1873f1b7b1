#!/usr/bin/env tclsh
# Nodeset lists of a bench

proc fail {message} {
    puts stderr "nodeset: error: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh nodeset.tcl DECK_OUTPUT CONTROL_OUTPUT INSTANCE CELL TOPNETS NETLIST..."
    exit 2
}

source [file join [file dirname [info script]] netlist.tcl]

# Collect each subcircuit's ports and elements, names in lower case as ngspice reads them
proc read_cells {paths} {
    set cells [dict create]
    foreach path $paths {
        set cell ""
        foreach line [read_lines $path] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                if {[llength $words] < 2} {
                    fail "$path: .subckt without a name"
                }
                set cell [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set cells $cell [dict create ports $ports elements {}]
            } elseif {$first eq ".ends"} {
                set cell ""
            } elseif {$cell ne "" && [string index $first 0] ne "."} {
                dict with cells $cell {
                    lappend elements $words
                }
            }
        }
        if {$cell ne ""} {
            fail "$path: subcircuit $cell has no .ends"
        }
    }
    return $cells
}

# Split an instance line into its name, nodes and subcircuit, ahead of the first parameter
proc instance_fields {words} {
    set head {}
    foreach word $words {
        if {[string first = $word] >= 0} break
        lappend head $word
    }
    list [lindex $head 0] [lrange $head 1 end-1] [lindex $head end]
}

# List the inner nets of a cell and of the cells below it, each by its path
proc inner_nets {cells cell path} {
    set ports [dict get $cells $cell ports]
    set nets {}
    foreach words [dict get $cells $cell elements] {
        if {[string index [lindex $words 0] 0] eq "x"} {
            lassign [instance_fields $words] name nodes model
        } else {
            set nodes [lrange $words 1 2]
        }
        foreach node $nodes {
            if {$node ne "0" && $node ni $ports && $node ni $nets} {
                lappend nets $node
            }
        }
    }
    set found {}
    foreach net $nets {
        lappend found $path.$net
    }
    foreach words [dict get $cells $cell elements] {
        if {[string index [lindex $words 0] 0] ne "x"} continue
        lassign [instance_fields $words] name nodes model
        if {[dict exists $cells $model]} {
            set count [llength [dict get $cells $model ports]]
            if {[llength $nodes] != $count} {
                fail "$path.$name has [llength $nodes] nodes where $model has $count ports"
            }
            lappend found {*}[inner_nets $cells $model $path.$name]
        }
    }
    return $found
}

if {[llength $argv] < 6} usage
lassign $argv deck_output control_output instance top topnets
set cells [read_cells [lrange $argv 5 end]]
if {![dict exists $cells $top]} {
    fail "no subcircuit $top in [lrange $argv 5 end]"
}

# Leave out nets named probe, which ngspice misreads in a .nodeset line; a 0 V source joins each to a net that is kept
set nodes {}
foreach node [concat $topnets [inner_nets $cells $top $instance]] {
    if {[string first probe $node] < 0} {
        lappend nodes $node
    }
}
if {[llength $nodes] == 0} {
    fail "$top has no inner nets"
}

# Write a parameter and a nodeset for each node, and the node list for the control section
set deck [list "* Nodesets of $instance ($top), written by scripts/nodeset.tcl"]
set index 0
foreach node $nodes {
    incr index
    lappend deck ".param opns$index=0" ".nodeset v($node)={opns$index}"
}
write_lines $deck_output $deck
write_lines $control_output [list "*ng_script" \
    "* Nodes of $instance ($top) in the order of their parameters, written by scripts/nodeset.tcl" \
    "set opnodes = ( $nodes )"]
puts "nodeset: [llength $nodes] nodes of $instance ($top)"
