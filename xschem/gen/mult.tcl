#!/usr/bin/env tclsh
# Floating capacitance multiplier schematic
source [file join [file dirname [info script]] schgen.tcl]

set devices {}
set column 0
set row 0
set top 0

# Start a group of devices at a column
proc group {x y title} {
    global column row top notes
    set column $x
    set top $y
    set row 0
    lappend notes [list $title $x [expr {$y - 120}]]
}

# Add a device below the last one of its group
proc dev {kind name params nets {note {}}} {
    global devices column row top
    set step [expr {$kind in {tgate rswitch} ? 200 : 140}]
    lappend devices [list $kind $name $column [expr {$top + $row}] $params $nets $note]
    incr row $step
}

proc nmos {name w l ng d g s {note {}}} {
    dev hvn $name [dict create w $w l $l ng $ng] [dict create D $d G $g S $s B vss] $note
}
proc pmos {name w l ng d g s {body {}} {note {}}} {
    if {$body eq {}} {set body vdd}
    dev hvp $name [dict create w $w l $l ng $ng] [dict create D $d G $g S $s B $body] $note
}
proc rhigh {name w l p m {note {}}} {
    dev rhigh $name [dict create w $w l $l] [dict create P $p M $m] $note
}
proc mim {name size top bottom {note {}}} {
    lassign $size w l
    if {$l eq {}} {set l $w}
    dev cmim $name [dict create w $w l $l] [dict create c0 $top c1 $bottom] $note
}
proc tgate {name a b en enb {note {}}} {
    dev tgate $name {} [dict create a $a b $b en $en enb $enb vdd vdd vss vss] $note
}
proc wire {name net value} {
    dev capa $name [dict create value $value] [dict create p $net m vss]
}

set notes {}

# Bias from ib
group 0 0 "Bias from ib (10 uA)"
nmos MB0 4u 4u 1 ib ib vss
nmos MB1 1.2u 4u 1 vbp ib vss "3 uA"
pmos MB2 4u 4u 1 vbp vbp vdd
pmos MB3 4u 4u 1 vbn2 vbp vdd
nmos MB4 16u 2u 1 vbn2 vbn2 vss "low density, so the fold sinks keep headroom"
nmos MB5 1.2u 4u 1 vpc ib vss
pmos MB6 1u 5u 1 vpc vpc vdd vdd "vpc tracks the load Vov, and its VSG sets VDS of MR1 and MA11"
pmos MB7 4u 4u 1 vbca vbp vdd
nmos MB8 1u 3u 1 vbca vbca b8s "high density over rhigh: fp follows VDSsat + 0.2 V"
rhigh RB8 1e-6 14e-6 b8s vss "sets the S cascode 0.2 V clear of its trough at fast"

group 300 0 "Copy and memory bias"
pmos MB9 4u 4u 1 vbnd vbp vdd
nmos MB10 16u 4u 1 vbnd vbnd b10s
rhigh RB10 1e-6 22.2e-6 b10s vss "0.1 V of degeneration"
nmos MB12 1.2u 4u 1 vbpd ib vss
pmos MB11 4u 4u 1 vbpd vbpd b11s
rhigh RB11 1e-6 66.6e-6 vdd b11s "0.3 V of degeneration"
pmos MB13 4u 4u 1 vbcf vbp vdd
nmos MB14 4u 1u 1 vbcf vbcf b14s
rhigh RB14 1e-6 155e-6 b14s vss
pmos MB17 4u 4u 1 vbcm vbp vdd
nmos MB18 1u 1u 1 vbcm vbcm b18s
rhigh RB18 1e-6 92e-6 b18s vss "memory cascode bias"
pmos MB15 2u 4u 1 vmn vbpd b15s
rhigh RB15 0.5e-6 66.6e-6 vdd b15s "1.5 uA"
nmos MB16 8u 4u 1 vmn vmn b16s "replica of MM for the preset state"
rhigh RB16 1e-6 44.4e-6 b16s vss

# Follower amplifier
group 600 0 "Follower amplifier tail, set by range and hold"
pmos MD1 1u 14u 1 dref vbp vdd
pmos MD2 4u 5u 1 dw vbp vdd
pmos MD3 1u 0.5u 1 dref rng dw
pmos MD4 1u 0.5u 1 dref holdb dw
nmos MD5 8u 2u 1 dref dref vss
nmos MD6 16u 2u 1 dp dref vss
pmos MD7 2u 4u 1 dp dp vdd
pmos MT1 2u 4u 1 t1 dp vdd
pmos MT2 2u 4u 1 t2 dp vdd

group 900 0 "Follower amplifier, a differential difference pair into a folded cascode"
pmos MA1 40u 2u 4 fp p t1 t1
pmos MA2 40u 2u 4 fm a t1 t1
pmos MA3 40u 2u 4 fp ref t2 t2
pmos MA4 40u 2u 4 fm ns t2 t2
nmos MA5 32u 4u 4 fp vbn2 vss "in the 5 kHz range these sinks carry 7 times the pair's current, so their mismatch sets its offset"
nmos MA6 32u 4u 4 fm vbn2 vss "long and wide for matching, at about the current density of MB4"
nmos MA13 16u 2u 2 fp dref vss "follows the tail, so the load current stays in both ranges"
nmos MA14 16u 2u 2 fm dref vss
nmos MA7 24u 1u 2 gp vbca fp
nmos MA8 24u 1u 2 s vbca fm
pmos MA9 16u 4u 2 gp gp vdd
pmos MA11 16u 4u 2 hm gp vdd
pmos MA12 16u 1u 2 s vpc hm
tgate XH s a hold holdb "shorts R2 in hold"

# Copy followers
group 1200 0 "Copy follower, s side, shared by both ranges"
tgate XGS1 s gs holdb hold
tgate XGS2 a gs hold holdb "in hold the gate moves to a"
pmos MF1 20u 1u 2 zs gs xs xs
nmos MF2 32u 4u 4 zs vbnd f2s
rhigh RF2 1e-6 11.1e-6 f2s vss
nmos MF3 16u 1u 2 ys vbcf zs
pmos MF4 4u 4u 1 ys vbpd f4s
rhigh RF4 1e-6 66.6e-6 vdd f4s
pmos MF5 4u 2u 1 xs ys f5s {} "narrow: its VSG keeps ys and yn low enough for MF4, MN4 at the peaks"
rhigh RF5 1e-6 20e-6 vdd f5s
mim CY1 {12u 3u} ys vdd "54 fF, so the s-side copy runs well above the narrow copy in bandwidth, which damps the loop through the summing nodes"

group 1500 0 "Copy follower, wide range"
pmos MW1 20u 1u 2 zw a xw xw
nmos MW2 32u 4u 4 zw vbnd w2s
rhigh RW2 1e-6 11.1e-6 w2s wns
nmos MW3 16u 1u 2 yw vbcf zw
pmos MW4 4u 4u 1 yw vbpd w4s
rhigh RW4 1e-6 66.6e-6 wps w4s
pmos MW5 4u 2u 1 xw yw w5s
rhigh RW5 1e-6 20e-6 vdd w5s
mim CY2 12u yw vdd
dev rswitch XSW {} {vdd vdd vss vss on rngb onb rng ns wns ps wps y yw} "feeds the follower of the range, cuts the other"

group 1800 0 "Copy follower, narrow range"
pmos MN1 20u 1u 2 zn a xn xn
nmos MN2 32u 4u 4 zn vbnd n2s
rhigh RN2 1e-6 11.1e-6 n2s nns
nmos MN3 16u 1u 2 yn vbcf zn
pmos MN4 4u 4u 1 yn vbpd n4s
rhigh RN4 1e-6 66.6e-6 nps n4s
pmos MN5 4u 2u 1 xn yn n5s
rhigh RN5 1e-6 20e-6 vdd n5s
mim CY3A {12u 12u} yn vdd "with CY3B 0.41 pF, 7.5 times CY1: the narrow copy stays well below the s-side copy in bandwidth, and CY3 is no larger, because the copy's lag at 5 kHz grows with it"
mim CY3B {12u 11u} yn vdd
dev rswitch XSN {} {vdd vdd vss vss on rng onb rngb ns nns ps nps y yn}

# Return path and memory
group 2100 0 "Return path and return-current memory"
pmos MR1 4u 2u 1 rd ys r1s vdd "copy of MF5"
rhigh RR1 1e-6 20e-6 vdd r1s
pmos MRC 16u 1u 2 r vpc rd
tgate XRN r n holdb hold "cuts r from n in hold"
nmos MC 32u 1u 4 r vbcm q "cascode, so the step of r moves little current"
nmos MS 9.4u 4u 1 q vbnd msd "fixed sink, about 1.5 uA"
rhigh RS 0.5e-6 22.2e-6 msd vss
nmos MM 8u 4u 1 q g mmd "memory, about 7 uS with its rhigh"
rhigh RM 1e-6 44.4e-6 mmd vss
mim CM1 28.82u g vss
mim CM2 28.82u g vss
tgate XAZ g k az azb "opens one clock cycle before hold falls"
nmos MZN 0.75u 0.45u 1 g azb g "half-size dummy of XAZ"
pmos MZP 1.5u 0.45u 1 g az g
tgate XKR k r hold holdb "memory diode-connected in hold"
tgate XKV k vmn holdb hold "preset at the replica out of hold"

# Pull every bias node to its rail in power-down
# g gets no pull, because each wake stores it anew and a pull would only add junction
# leakage to it. The signal path gets none either.
group 3400 0 "Power-down pulls to vss"
nmos MPDIB 0.5u 0.5u 1 ib pd vss "pulls ib to vss, small for leakage and load"
nmos MPDVBN2 0.5u 0.5u 1 vbn2 pd vss "pulls vbn2"
nmos MPDVBCA 0.5u 0.5u 1 vbca pd vss "pulls vbca"
nmos MPDVBND 0.5u 0.5u 1 vbnd pd vss "pulls vbnd"
nmos MPDVBCF 0.5u 0.5u 1 vbcf pd vss "pulls vbcf"
nmos MPDVBCM 0.5u 0.5u 1 vbcm pd vss "pulls vbcm"
nmos MPDVMN 0.5u 0.5u 1 vmn pd vss "pulls vmn"
nmos MPDDREF 0.5u 0.5u 1 dref pd vss "pulls dref"
group 3600 0 "Power-down pulls to vdd"
pmos MPUVBP 0.5u 0.5u 1 vbp pdn vdd {} "pulls vbp to vdd"
pmos MPUVPC 0.5u 0.5u 1 vpc pdn vdd {} "pulls vpc"
pmos MPUVBPD 0.5u 0.5u 1 vbpd pdn vdd {} "pulls vbpd"
pmos MPUDP 0.5u 0.5u 1 dp pdn vdd {} "pulls dp"

# Resistor array
group 2400 0 "R2, 19 units"
set previous s
for {set i 1} {$i <= 19} {incr i} {
    set next [expr {$i == 19 ? "a" : "r2_$i"}]
    rhigh R2_$i 1e-6 6.66e-6 $previous $next
    set previous $next
}
group 2600 0 "R1 wide, 19 units"
set previous xs
for {set i 1} {$i <= 19} {incr i} {
    set next [expr {$i == 19 ? "xw" : "r1w_$i"}]
    rhigh R1W_$i 1e-6 6.66e-6 $previous $next
    set previous $next
}
group 2800 0 "R1 narrow, 4 by 4 units"
for {set string 1} {$string <= 4} {incr string} {
    set previous xs
    for {set i 1} {$i <= 4} {incr i} {
        set next [expr {$i == 4 ? "xn" : "r1n_${string}_$i"}]
        rhigh R1N_${string}_$i 1e-6 6.66e-6 $previous $next
        set previous $next
    }
}

# Capacitors
group 3000 0 "C and Cf, 4 units each of 1.25 pF"
for {set i 1} {$i <= 4} {incr i} {
    mim C_$i 28.82u a vss
}
for {set i 1} {$i <= 4} {incr i} {
    mim CF_$i 28.82u n p
}

# Estimated wire loads
group 3200 0 "Estimated wire loads"
wire CW1 s 10f
wire CW2 a 10f
wire CW3 n 20f
wire CW4 p 10f
wire CW5 xs 5f
wire CW6 xw 5f
wire CW7 xn 5f
wire CW8 g 5f

set ports {
    {vdd iopin} {vss iopin} {p ipin} {n iopin} {ns ipin} {ref ipin} {ib ipin}
    {rng ipin} {rngb ipin} {hold ipin} {holdb ipin} {az ipin} {azb ipin} {pd ipin} {pdn ipin}
}
lappend notes [list "Ceq = Cf + C R2/R1 = 5 pF (1 + R2/R1): 10 pF with R1 = R2 (wide), 100 pF with R1 = R2/19 (narrow)" -400 -420]
set output [file join [file dirname [info script]] .. mult.sch]
schgen::write $output "Floating capacitance multiplier" $ports $devices $notes mult.tcl
