# Results table from a sign-off run

set values [expr {$argc > 0 ? [lindex $argv 0] : "spec/values.csv"}]
set configs {signoff/matkap.limits.toml signoff/matkap.toml}

# Read the rows and their limits from the configuration, and the drawn cells, which have a layout
set rows {}
set drawn {}
foreach config $configs {
    set handle [open $config]
    set row {}
    set inspec 0
    set incell 0
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inspec} { lappend rows $row }
            set row {}
            set inspec [expr {$line eq {[[spec]]}}]
            set incell [expr {$line eq {[[cell]]}}]
            continue
        }
        if {$incell && [regexp {^name = "([^"]*)"$} $line -> cellname]} continue
        if {$incell && [regexp {^layout = "[^"]+"$} $line]} {
            lappend drawn $cellname
        }
        if {$inspec && [regexp {^(\w+) = "?([^"]*)"?$} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {$inspec} { lappend rows $row }
    close $handle
}

# Read the figures of the run
if {![file readable $values]} {
    puts stderr "results_table: no $values; run signoff first"
    exit 1
}
set figures [dict create]
set handle [open $values]
if {[gets $handle header] < 0 || $header ne "row,where,value,unit,netlist"} {
    puts stderr "results_table: $values does not start with the header row,where,value,unit,netlist"
    exit 1
}
while {[gets $handle line] >= 0} {
    if {[llength [set fields [split $line ,]]] != 5} {
        puts stderr "results_table: unreadable line: $line"
        exit 1
    }
    lassign $fields name where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "results_table: value of $name is not a number: $line"
        exit 1
    }
    set corner [lindex $where 0]
    dict lappend figures $name,$corner $value
    dict set figures $name,source $netlist
}
close $handle

# Benches that run the multiplier's schematic under its probe variant's name, because they
# name its devices, which the extracted netlist renumbers
set probe_benches {headroom mult_noise}

# Benches that run the drawn multiplier's extraction under a probe variant's name
set drawn_probe_benches {stability}

# Format one corner's figures, a range where there are samples
proc show {numbers} {
    if {[llength $numbers] == 0} { return "" }
    if {[llength $numbers] == 1} { return [format %.4g [lindex $numbers 0]] }
    set sorted [lsort -real $numbers]
    return "[format %.4g [lindex $sorted 0]] to [format %.4g [lindex $sorted end]] ([llength $numbers] samples)"
}

# Print one table line a row
puts "| Row | Limit | Unit | typ | slow | fast | Source |"
puts "|---|---|---|---|---|---|---|"
foreach row $rows {
    set name [dict get $row name]
    set limit {}
    if {[dict exists $row min]} { lappend limit ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend limit "<= [dict get $row max]" }
    set limit [join $limit ", "]
    if {[dict exists $row stretch]} { append limit " (stretch)" }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set cells {}
    foreach corner {typ slow fast} {
        lappend cells [show [expr {[dict exists $figures $name,$corner] ? [dict get $figures $name,$corner] : {}}]]
    }
    set source [expr {[dict exists $figures $name,source] ? [dict get $figures $name,source] : "not measured"}]
    # The sign-off names a run schematic when any of its cells is, so a bench that
    # simulates a drawn cell extracted is named here from the configuration
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$source ne "not measured" && $bench in $probe_benches} {
        set source "schematic (multiplier's probe variant)"
    } elseif {$source ne "not measured" && $bench in $drawn_probe_benches} {
        set source "extracted mult (probe variant), other cells schematic"
    } elseif {$source ne "not measured" && $bench eq "logic"} {
        set source "RTL and mapped netlist, Icarus"
    } elseif {$source ne "not measured" && $bench eq "flow"} {
        set source "routed sequencer, OpenROAD"
    } elseif {$source eq "schematic" && $bench eq "model" && [llength $drawn] > 0} {
        set source "model against extracted [join $drawn {, }], other cells schematic"
    } elseif {$source eq "schematic" && [llength $drawn] > 0} {
        set source "extracted [join $drawn {, }], other cells schematic"
    }
    puts "| $name | $limit | $unit | [join $cells { | }] | $source |"
}
