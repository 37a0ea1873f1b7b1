#!/usr/bin/env tclsh
# Level shifter schematic
source [file join [file dirname [info script]] schgen.tcl]

# Input buffer at vddl, latch and output drivers
set devices {
    {lvp MPI1 100 -200 {w 1u l 0.5u} {S vddl G in D inb B vddl} {W/L 1/0.5: lv buffer isolates in, low leakage}}
    {hvn MNI1 100 100 {w 1u l 0.45u} {D inb G in S vss B vss} {hv 1/0.45: lv NMOS leaks 9 nA at 100 C}}
    {lvp MPI2 350 -200 {w 1u l 0.5u} {S vddl G inb D inp B vddl} {W/L 1/0.5: drives the MN1 gate}}
    {hvn MNI2 350 100 {w 1u l 0.45u} {D inp G inb S vss B vss} {hv 1/0.45: low leakage}}
    {hvp MP1 650 -200 {w 0.5u l 1u} {S vdd G nb D na B vdd} {W/L 0.5/1: weak, MN1 wins at 1.08 V}}
    {hvp MP2 900 -200 {w 0.5u l 1u} {S vdd G na D nb B vdd} {W/L 0.5/1: weak, MN2 wins at 1.08 V}}
    {hvn MN1 650 100 {w 2u l 0.45u} {D na G inp S vss B vss} {W/L 2/0.45: 1.08 V gate at ss, 0 C}}
    {hvn MN2 900 100 {w 2u l 0.45u} {D nb G inb S vss B vss} {W/L 2/0.45: 1.08 V gate at ss, 0 C}}
    {hvn MNOFF 1150 100 {w 2u l 0.45u} {D nb G off S vss B vss} {W/L 2/0.45: forces nb low without vddl}}
    {hvp MPO1 1400 -200 {w 4u l 0.45u} {S vdd G na D out B vdd} {W/L 4/0.45: 200 fF in 2 ns}}
    {hvn MNO1 1400 100 {w 2u l 0.45u} {D out G na S vss B vss} {W/L 2/0.45: 200 fF in 2 ns}}
    {hvp MPO2 1650 -200 {w 4u l 0.45u} {S vdd G nb D outb B vdd} {W/L 4/0.45: 200 fF in 2 ns}}
    {hvn MNO2 1650 100 {w 2u l 0.45u} {D outb G nb S vss B vss} {W/L 2/0.45: 200 fF in 2 ns}}
}

# vddl detector: a diode string, the sense PMOS and its reset NMOS
set previous vdd
for {set i 1} {$i <= 4} {incr i} {
    set node string$i
    lappend devices [list hvp MPS$i 1950 [expr {-1160 + 260 * ($i - 1)}] {w 0.3u l 10u} \
        [list S $previous G $node D $node B $previous] {W/L 0.3/10 diode, own well: 2 nA at fast}]
    set previous $node
}
lappend devices \
    [list hvp MPSENSE 2250 -200 {w 0.3u l 10u} [list S $previous G vddl D off B $previous] {W/L 0.3/10: below threshold while vddl is up}] \
    {hvn MNSENSE 2250 100 {w 0.5u l 0.45u} {D off G vddl S vss B vss} {W/L 0.5/0.45: holds off low while vddl is up}} \
    [list hvn MNCAP 2500 -200 {w 4u l 4u} [list D vss G $previous S vss B vss] {W/L 4/4 gate cap: lifts off when vddl drops}]

# Estimated wire loads
set index 0
foreach {net value} {na 5f nb 5f out 5f outb 5f inb 2f inp 2f off 2f} {
    incr index
    lappend devices [list capa CW$index [expr {100 + 200 * $index}] 450 [list value $value] [list p $net m vss]]
}

set notes {
    {The string biases MPSENSE below threshold while vddl is up, so it costs leakage only.} 2500 300
    {Without vddl, off rises to about 1.5 V and MNOFF holds out low and outb high.} 2500 340
}
set ports {{vdd iopin} {vddl iopin} {vss iopin} {in ipin} {out opin} {outb opin}}
schgen::write [file join [file dirname [info script]] .. lshift.sch] "Level shifter 1.2 V to 3.3 V" $ports $devices \
    [list [lrange $notes 0 2] [lrange $notes 3 5]] lshift.tcl
