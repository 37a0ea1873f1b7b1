# Sign-off of every configuration

# Run signoff on each configuration in signoff/
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts "check: no configuration in signoff/"
    exit 1
}
set failed 0
foreach config $configs {
    puts "check: signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        puts "check: $config ended with exit code $code"
        incr failed
    }
}

# Count the configurations in the closing line
set total [llength $configs]
puts "check: [expr {$total - $failed}] passed, $failed failed"
exit $failed
