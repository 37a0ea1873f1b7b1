# Headroom test vectors as an ngspice ASCII raw file

# VDS and VDSsat of four devices in each of two multipliers, at four time points
set devices {
    xi1.xmp.xma1 pmos xi1.xmp.xma2 pmos xi1.xmp.xmc nmos xi1.xmp.xms nmos
    xi2.xmp.xma1 pmos xi2.xmp.xma2 pmos xi2.xmp.xmc nmos xi2.xmp.xms nmos
}
set points {
    {0.0   -1.0 -0.3 -0.7 -0.2 0.6 0.2 0.9 0.25 -0.8 -0.3 -0.6 -0.2 0.6 0.2 0.5 0.2}
    {1e-06 -0.9 -0.3 -0.65 -0.2 0.5 0.2 0.95 0.25 -0.7 -0.3 -0.35 -0.21 0.55 0.2 0.5 0.2}
    {2e-06 -0.8 -0.3 -0.7 -0.2 0.55 0.2 0.9 0.25 -0.75 -0.3 -0.6 -0.2 0.6 0.2 0.45 0.2}
    {3e-06 -1.0 -0.3 -0.7 -0.2 0.6 0.2 0.9 0.25 -0.8 -0.3 -0.6 -0.2 0.6 0.2 0.5 0.2}
}

# Write the header, the variables and the values to the file named on the command line
if {$argc != 1} {
    puts stderr "usage: tclsh headroom_devices.tcl OUT.raw"
    exit 1
}
set out [lindex $argv 0]
set channel [open $out w]
puts $channel "Title: Headroom reader test vectors, least VDS - VDSsat 0.14 V at xma2 in xi2.xmp, written by tests/cases/headroom_devices.tcl"
puts $channel "Date: none\nPlotname: Transient Analysis\nFlags: real"
puts $channel "No. Variables: [expr {1 + [llength $devices]}]\nNo. Points: [llength $points]\nVariables:"
puts $channel "\t0\ttime\ttime"
set index 1
foreach {device type} $devices {
    foreach parameter {vds vdss} {
        puts $channel "\t$index\t@n.xdut.xbq.$device.nsg13_hv_$type\[$parameter\]\tvoltage"
        incr index
    }
}
puts $channel "Values:"
set count 0
foreach point $points {
    puts $channel " $count\t[lindex $point 0]"
    foreach value [lrange $point 1 end] {
        puts $channel "\t$value"
    }
    puts $channel ""
    incr count
}
close $channel
puts "headroom_devices: wrote $out"
