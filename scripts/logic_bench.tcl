# Matkap sequencer logic bench

source [file join [file dirname [info script]] logic_read.tcl]

set root [pwd]

# Find the tools and the sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the path"
    }
}
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so the kit's cell models cannot be found"
}
set cells   $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set rtl     $root/rtl/matkap_seq.sv
set model   $root/model/matkap_model.sv
set netlist $root/build/seq/matkap_seq.v
if {![file isfile $netlist]} {
    error "missing $netlist, which make seq writes"
}
foreach file [list $rtl $model $root/benches/logic/logic_tb.sv $root/benches/logic/reset_tb.sv \
        $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {
    if {![file isfile $file]} {
        error "missing $file"
    }
}
if {[file mtime $netlist] < [file mtime $rtl]} {
    puts "logic: note: build/seq/matkap_seq.v is older than rtl/matkap_seq.sv, so the reset test may run an old mapping"
}

# Work in the signoff run folder, or in a fresh temporary one
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set dir [file join $temp logic_bench.[pid]]
}
file mkdir $dir

# Compile one testbench, run it and keep its log
proc simulate {name top sources} {
    global dir
    puts "logic: compiling $name"
    set image [file join $dir $name.vvp]
    set status [catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} output]
    set channel [open [file join $dir $name.compile.log] w]
    puts $channel $output
    close $channel
    if {$status || ![file isfile $image]} {
        puts $output
        error "$name: iverilog failed"
    }
    puts "logic: running $name"
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        puts $output
        error "$name: vvp failed"
    }
    return [read_log [file join $dir $name.log]]
}

cd $dir
puts "logic: working in $dir"

# Self-checking bench on the RTL inside the model
set log [simulate logic_tb logic_tb [list $root/benches/logic/logic_tb.sv $rtl $model]]
set failures [read_logic_failures $log]
foreach line [report_lines $log logic_tb FAIL] {
    puts "logic: $line"
}
puts "logic: the self-checking bench reports $failures failures"

# Reset test on the mapped netlist
set log [simulate reset_tb reset_tb [list $root/benches/logic/reset_tb.sv $netlist \
    $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]]
set unknowns [read_unknown_outputs $log]
foreach line [report_lines $log reset_tb "unknown output"] {
    puts "logic: $line"
}
puts "logic: the reset test reports $unknowns unknown outputs"

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
