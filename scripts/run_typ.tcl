# Typical benches and their table

# List the benches of the main configuration
set config signoff/matkap.toml
set benches {}
set inbench 0
set handle [open $config]
foreach line [split [read $handle] \n] {
    if {[regexp {^name = "(\w+)"} $line -> name] && $inbench} {
        lappend benches $name
    }
    set inbench [string equal [string trim $line] {[[bench]]}]
}
close $handle

# Run them all at the typical corner, without mismatch samples
set out build/signoff/typ
puts "typ: running [join $benches {, }]"
set status 0
if {[catch {exec signoff sim $config {*}$benches --corner typ --samples 0 --out $out >@ stdout 2>@ stderr}]} {
    puts "typ: some benches gave no figure or missed a row"
    set status 1
}

# Print the table of the figures
puts "typ: results"
if {[catch {exec tclsh scripts/results_table.tcl $out/spec/values.csv >@ stdout 2>@ stderr}]} {
    set status 1
}
exit $status
