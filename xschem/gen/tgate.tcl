#!/usr/bin/env tclsh
# Transmission gate schematic
source [file join [file dirname [info script]] schgen.tcl]

set devices {
    {hvn MN 200 -200 {w 1.5u l 0.45u} {D a G en S b B vss} {W/L 1.5/0.45: Ron at the low end, gate about 3 fF}}
    {hvp MP 200 0 {w 3u l 0.45u} {S a G enb D b B vdd} {W/L 3/0.45: Ron at the high end, 3.1 kOhm worst at slow}}
    {capa CA 500 -100 {value 2f} {p a m vss} {wire load}}
    {capa CB 700 -100 {value 2f} {p b m vss} {wire load}}
}
set ports {{a iopin} {b iopin} {en ipin} {enb ipin} {vdd iopin} {vss iopin}}
schgen::write [file join [file dirname [info script]] .. tgate.sch] "Transmission gate" $ports $devices {} tgate.tcl
