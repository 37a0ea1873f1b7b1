#!/usr/bin/env tclsh
# Two-stage OTA schematic
source [file join [file dirname [info script]] schgen.tcl]

# PMOS current sources are built from units of 5u/2u, 5 uA each
proc unit {fingers} {
    return [list w [expr {5 * $fingers}]u l 2u ng $fingers]
}

set top -420
set middle -250
set bottom 0

set devices [list \
    {hvn MNB 0 0 {w 10u l 2u ng 2} {D ib G ib S vss B vss} {ib diode: 10 uA, L 2u for mirror accuracy}} \
    {hvn MNR 300 0 {w 10u l 2u ng 2} {D pb G ib S vss B vss} {1:1 copy of ib into the PMOS reference}} \
    [list hvp MPB 300 $top [unit 2] {S vdd G pb D pb B vdd} {PMOS reference: 2 units of 5u/2u, 10 uA}] \
    [list hvp MP0 750 $top [unit 8] {S vdd G pb D tail B vdd} {tail: 8 units, 40 uA}] \
    [list hvp MP1 600 $middle {w 80u l 1u ng 8} {S tail G inp D x1 B tail} {input: gm 0.25 mS at 20 uA, L 1u for ro}] \
    [list hvp MP2 900 $middle {w 80u l 1u ng 8} {S tail G inn D x2 B tail} {input: matched to MP1}] \
    {hvn MN3 600 0 {w 10u l 3u ng 4} {D x1 G cmfb S vss B vss} {load: 4 fingers of MN12, L 3u for ro 1.7 MOhm}} \
    {hvn MN4 900 0 {w 10u l 3u ng 4} {D x2 G cmfb S vss B vss} {load: matched to MN3}} \
    [list hvp MP7 1500 $top [unit 12] {S vdd G pb D outp B vdd} {stage-2 source: 12 units, 60 uA}] \
    {hvn MN5 1500 0 {w 80u l 1u ng 8} {D outp G x1 S vss B vss} {stage 2: gm 0.8 mS puts p2 above 2.5x GBW}} \
    [list rppd RZ1 1250 -270 {w 1e-6 l 7.5e-6} {P x1 M z1} {nulling R 2 kOhm, above 1/gm2: zero in the LHP}] \
    [list cmim CC1 1250 -120 {w 40e-6 l 40e-6} {c0 z1 c1 outp} {Miller C 2.4 pF: GBW = gm1/(2 pi Cc), 15 MHz}] \
    [list hvp MP8 2000 $top [unit 12] {S vdd G pb D outn B vdd} {stage-2 source: matched to MP7}] \
    {hvn MN6 2000 0 {w 80u l 1u ng 8} {D outn G x2 S vss B vss} {stage 2: matched to MN5}} \
    [list rppd RZ2 1750 -270 {w 1e-6 l 7.5e-6} {P x2 M z2} {nulling R: matched to RZ1}] \
    [list cmim CC2 1750 -120 {w 40e-6 l 40e-6} {c0 z2 c1 outn} {Miller C: matched to CC1}] \
    [list rppd RCM1 2400 -270 {w 0.5e-6 l 55e-6 b 19} {P outp M cms} {CM sense: about 570 kOhm, light output load}] \
    [list rppd RCM2 2650 -270 {w 0.5e-6 l 55e-6 b 19} {P outn M cms} {CM sense: matched to RCM1}] \
    [list cmim CCM1 2400 -120 {w 8e-6 l 8e-6} {c0 outp c1 cms} {bypass: cancels the sense-node pole}] \
    [list cmim CCM2 2650 -120 {w 8e-6 l 8e-6} {c0 outn c1 cms} {bypass: matched to CCM1}] \
    [list hvp MP9 3150 $top [unit 2] {S vdd G pb D tcm B vdd} {CMFB tail: 2 units, 10 uA}] \
    [list hvp MP10 3000 $middle {w 10u l 1u ng 2} {S tcm G cms D cmfb B tcm} {error pair: PMOS for 1.0 V inputs}] \
    [list hvp MP11 3300 $middle {w 10u l 1u ng 2} {S tcm G vcm D cmr B tcm} {error pair: matched to MP10}] \
    {hvn MN12 3000 0 {w 2.5u l 3u ng 1} {D cmfb G cmfb S vss B vss} {diode: drives MN3/MN4 at 1:4}} \
    {hvn MN13 3300 0 {w 2.5u l 3u ng 1} {D cmr G cmr S vss B vss} {diode: balances MN12}} \
    {hvn MPDIB 0 250 {w 0.5u l 0.5u} {D ib G pd S vss B vss} {pulls ib to vss in power-down}} \
    [list hvp MPUPB 150 $top {w 0.5u l 0.5u} {S vdd G pdn D pb B vdd} {pulls pb to vdd}] \
    {hvn MPDCM 3000 250 {w 0.5u l 0.5u} {D cmfb G pd S vss B vss} {pulls cmfb to vss}} \
    {hvn MPDCR 3300 250 {w 0.5u l 0.5u} {D cmr G pd S vss B vss} {pulls cmr to vss}} \
]

# Estimated wire loads, about 0.1 fF/um of routing
set index 0
foreach {x net value} {450 pb 10f 1050 tail 5f 550 x1 5f 1150 x2 5f 1350 z1 2f 1850 z2 2f
                       1650 outp 10f 2150 outn 10f 2850 cms 5f 3450 tcm 3f 3550 cmfb 5f 3650 cmr 2f} {
    incr index
    lappend devices [list capa Cw$index $x 170 [list value $value] [list p $net m vss]]
}

set ports {{vdd iopin} {vss iopin} {inp ipin} {inn ipin} {outp opin} {outn opin} {vcm ipin} {ib ipin} {pd ipin} {pdn ipin}}
set notes {{{Two-stage fully differential OTA, resistive CMFB steering the stage-1 loads} -400 -700}}
schgen::write [file join [file dirname [info script]] .. ota.sch] "Fully differential OTA" $ports $devices $notes ota.tcl
