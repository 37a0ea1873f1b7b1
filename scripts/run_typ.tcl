# Typical benches and their table

# Run every bench of the main configuration at the typical corner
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

foreach bench $benches {
    puts "typ: $bench"
    if {[catch {exec signoff sim $config $bench --corner typ --samples 0 >@ stdout 2>@ stderr}]} {
        puts "typ: $bench did not finish"
    }
}
