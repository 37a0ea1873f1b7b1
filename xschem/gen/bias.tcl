#!/usr/bin/env tclsh
# Bias mirror schematic
source [file join [file dirname [info script]] schgen.tcl]

set mirror {w 10u l 1u ng 2}
set outputs {ota1 ota2 mult1 mult2 mult3 mult4}

# Power-down switches and the reference branch
set devices [list \
    {hvp MPUB 100 -500 {w 1u l 0.45u} {S vdd G pdn D pbias B vdd} {pulls mirror gates to vdd in power-down}} \
    {hvp MPUC 100 -250 {w 1u l 0.45u} {S vdd G pdn D pcas B vdd}} \
    {hvn MSW 450 250 {w 2u l 0.45u} {D pcas G pdn S iref B vss} {NMOS switch: a PMOS lacks headroom at pcas 1.1 V (slow)}} \
    {hvn MNCLAMP 450 500 {w 1u l 0.45u} {D iref G pd S vss B vss} {gives the bench sink a path in power-down}} \
    [list hvp MREF 450 -500 $mirror {S vdd G pbias D xref B vdd} {W/L 10/1: |Vgs| 1.1 V at 10 uA, Vdsat about 0.3 V}] \
    [list hvp MCREF 450 -250 $mirror {S xref G pcas D pbias B vdd} {cascode, same size as the mirror}] \
    {rhigh RCAS 470 -80 {w 1u l 39u} {P pbias M pcas} {55 kOhm: 0.55 V sets the mirror Vds near 0.45 V}} \
]

# One cascoded copy for each block
set index 0
foreach net $outputs {
    incr index
    set x [expr {800 + 220 * $index}]
    set first [expr {$index == 1}]
    lappend devices [list hvp MM$index $x -500 $mirror [list S vdd G pbias D x$net B vdd] [expr {$first ? "copies MREF" : ""}]]
    lappend devices [list hvp MC$index $x -250 $mirror [list S x$net G pcas D $net B vdd] [expr {$first ? "2 % out to 2.0 V at 3.0 V" : ""}]]
}

# bias_ok from a copy of iref into rppd
lappend devices \
    {hvp MOK 2300 -500 {w 10u l 1u ng 2} {S vdd G pbias D sense B vdd} {copy of iref, no cascode needed}} \
    {rppd ROK 2320 -250 {w 0.5u l 73u b 3} {P sense M vss} {rppd 150 kOhm: trips near 3 uA, spread 1.2x (rhigh 2.1x)}} \
    {hvp MPT 2600 -300 {w 1u l 1u} {S vddl G sense D okb B vddl} {hv pair at vddl: trips near Vth(n), no crowbar}} \
    {hvn MNT 2600 0 {w 1u l 1u} {D okb G sense S vss B vss}} \
    {hvp MPO 2850 -300 {w 1u l 0.45u} {S vddl G okb D bias_ok B vddl} {output buffer at vddl}} \
    {hvn MNO 2850 0 {w 0.5u l 0.45u} {D bias_ok G okb S vss B vss}}

# Estimated wire loads
set loads {pbias 10f pcas 10f iref 5f sense 2f okb 2f bias_ok 2f}
foreach net $outputs {
    lappend loads $net 5f
}
set index 0
foreach {net value} $loads {
    lappend devices [list capa CW[expr {$index + 1}] [expr {100 + 200 * $index}] 800 [list value $value] [list p $net m vss]]
    incr index
}

set ports {{vdd iopin} {vss iopin} {vddl iopin} {iref iopin} {pdn ipin} {pd ipin}}
foreach net $outputs {
    lappend ports [list $net opin]
}
lappend ports {bias_ok opin}
schgen::write [file join [file dirname [info script]] .. bias.sch] "Bias mirror" $ports $devices {} bias.tcl
