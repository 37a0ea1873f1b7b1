# Multiplier layout

set out [lindex $argv end]
file mkdir $out

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place one kit device with its lower-left corner at x y
proc device {name generator x y args} {
    box ${x}um ${y}um [expr {$x + 1}]um [expr {$y + 1}]um
    magic::gencell sg13g2::$generator $name {*}$args
}

# Label a net on metal, as a port where asked
proc pin {net layer x y {port 1}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.5 0 0 0 c $layer
    if {$port} {port make}
}

# Write rectangles on any GDS layer as one cell of their own.
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so both are drawn here
# and the cell is read back read-only, which Magic copies into its GDS unchanged.
proc record {type data} {
    return [binary format SH4 [expr {[string length $data] + 4}] $type]$data
}
proc write_marks {file cell rects} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set gds [record 0002 [binary format S 600]]
    append gds [record 0102 $date]
    append gds [record 0206 "marks\0"]
    append gds [record 0305 [binary format H16H16 3E4189374BC6A7F0 3944B82FA09B5A54]]
    append gds [record 0502 $date]
    if {[string length $cell] % 2} {append cell "\0"}
    append gds [record 0606 $cell]
    foreach shape $rects {
        lassign $shape layer datatype x1 y1 x2 y2
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append gds [record 0800 ""]
        append gds [record 0D02 [binary format S $layer]]
        append gds [record 0E02 [binary format S $datatype]]
        append gds [record 1003 [binary format I10 $xy]]
        append gds [record 1100 ""]
    }
    append gds [record 0700 ""] [record 0400 ""]
    set channel [open $file wb]
    puts -nonewline $channel $gds
    close $channel
}

load mult -force
puts "mult: placing the rhigh row"

# Place the rhigh row, index -28 to 28 from left to right:
#   DAWAWAWAWAWAWAWAWAWANNNNNNNNDNNNNNNNNWWWWAWAWAWAAAWAWAWAD
# with R2 (A, s to a), R1 wide (W, xs to xw), R1 narrow (N, xs to xn) and dummies on vss (D).
# R2 and R1 wide have 19 units each, so the centre is a dummy and each group's indices sum
# to zero, which puts all three centroids on the centre unit.
set pitch 2.0
set xrow 70.0
set yrow 100.0
proc unit_x {index} {
    global pitch xrow
    return [expr {$xrow + $pitch * $index}]
}

set marks {}
for {set index -28} {$index <= 28} {incr index} {
    set x [unit_x $index]
    device r$index rhigh [expr {$x - 0.5}] [expr {$yrow - 3.76}] w 1 l 6.66 bar 0 guard 0 vias 0
    foreach layer {{7 0} {111 0}} {
        lappend marks [list {*}$layer [expr {$x - 0.68}] [expr {$yrow - 3.94}] \
            [expr {$x + 0.68}] [expr {$yrow + 3.94}]]
    }
}

# Find a Metal2 track above (top) or below (bottom) the row
proc track_y {side track} {
    global yrow
    if {$side eq "top"} {
        return [expr {$yrow + 4.6 + 0.8 * $track}]
    }
    return [expr {$yrow - 4.6 - 0.8 * $track}]
}

# Drop a Metal1 stub from a unit's pad to a track, with its via
proc stub {side index track} {
    global yrow
    set x [unit_x $index]
    set y [track_y $side $track]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.15}] [expr {$yrow + 3.5}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$yrow - 3.5}]
    }
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Join units along a track
proc link {side track args} {
    foreach index $args {
        stub $side $index $track
    }
    set y [track_y $side $track]
    set xs [lmap index $args {unit_x $index}]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
}

# Strap two neighbouring pads on Metal1
proc strap {side index} {
    global yrow
    set x1 [unit_x $index]
    set x2 [unit_x [expr {$index + 1}]]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$yrow + 3.425}] $x2 [expr {$yrow + 3.715}]
    } else {
        rect metal1 $x1 [expr {$yrow - 3.715}] $x2 [expr {$yrow - 3.425}]
    }
}

puts "mult: wiring the rhigh row"

# Chain R2 from s (index -27, top) to a (index 27, bottom)
foreach {side a b} {
    bottom -27 -25  top -25 -23  bottom -23 -21  top -21 -19  bottom -19 -17
    top -17 -15  bottom -15 -13  top -13 -11  bottom -11 -9  top -9 13
    bottom 13 15  top 15 17  bottom 17 19  top 19 20  bottom 20 21
    top 21 23  bottom 23 25  top 25 27
} {
    link $side 0 $a $b
}

# Chain R1 wide from xs (index -26, top) to xw (index 26, bottom)
foreach {side a b} {
    bottom -26 -24  top -24 -22  bottom -22 -20  top -20 -18  bottom -18 -16
    top -16 -14  bottom -14 -12  top -12 -10  bottom -10 9  top 9 10
    bottom 10 11  top 11 12  bottom 12 14  top 14 16  bottom 16 18
    top 18 22  bottom 22 24  top 24 26
} {
    link $side 1 $a $b
}

# Chain R1 narrow as four strings of four from xs (left end) to xn (right end)
foreach first {-8 -4 1 5} {
    strap bottom $first
    strap top [expr {$first + 1}]
    strap bottom [expr {$first + 2}]
}
link top 2 -26 -8 -4 1 5
link top 3 -5 -1 4 8

# Tie both ends of each dummy to the vss strip below the row
foreach index {-28 0 28} {
    set x [unit_x $index]
    rect metal1 [expr {$x - 0.48}] [expr {$yrow + 3.425}] [expr {$x + 0.9}] [expr {$yrow + 3.715}]
    rect metal1 [expr {$x - 0.48}] [expr {$yrow - 3.715}] [expr {$x + 0.9}] [expr {$yrow - 3.425}]
    rect metal1 [expr {$x + 0.6}] [expr {$yrow - 3.715}] [expr {$x + 0.9}] [expr {$yrow + 3.715}]
    rect metal1 [expr {$x - 0.15}] [expr {$yrow - 9.0}] [expr {$x + 0.15}] [expr {$yrow - 3.5}]
}

# Take the ends of R2 and R1 wide out on their own tracks
stub top -27 4
rect metal2 [expr {[unit_x -27] - 0.15}] [expr {[track_y top 4] - 0.15}] [expr {[unit_x -27] + 0.15}] [expr {[track_y top 4] + 0.45}]
stub bottom 27 2
stub bottom 26 3
rect metal2 [expr {[unit_x 27] - 0.15}] [expr {[track_y bottom 2] - 0.15}] 138.8 [expr {[track_y bottom 2] + 0.15}]
rect metal2 [expr {[unit_x 26] - 0.15}] [expr {[track_y bottom 3] - 0.15}] 131.0 [expr {[track_y bottom 3] + 0.15}]

puts "mult: placing the MIM array"

# Place C (a over vss) and Cf (n over p), interleaved on one centroid
set unit 28.82
set caps {
    0 0 C  1 0 F  2 0 F  3 0 C
    0 1 F  1 1 C  2 1 C  3 1 F
}
set xcap 20.0
set ycap 25.0
set cap_pitch_x 34.0
set cap_pitch_y 42.02
foreach {column line kind} $caps {
    set x [expr {$xcap + $cap_pitch_x * $column}]
    set y [expr {$ycap + $cap_pitch_y * $line}]
    device c$column$line cap_cmim [expr {$x - 15.01}] [expr {$y - 15.01}] w $unit l $unit
}

# Stack vias in a 2.6 um square, with the cuts kept off the edges for the endcap rules
proc stack {x y from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    set start [lsearch $layers $from]
    set end [lsearch $layers $to]
    foreach layer [lrange $layers $start $end] {
        set half 1.3
        if {[string match via* $layer]} {
            set half [expr {$layer eq "via5" ? 0.9 : ($layer eq "via6" ? 1.3 : 1.1)}]
        }
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

set ymid [expr {$ycap + $cap_pitch_y / 2}]
set ylow [expr {$ycap + 14.21}]
set yhigh [expr {$ycap + $cap_pitch_y - 14.21}]

# Join the top plates, n on TopMetal1 and a on TopMetal2, in the middle channel
rect metal6 [expr {$xcap + 5.0}] [expr {$ymid - 1.5}] [expr {$xcap + 3 * $cap_pitch_x + 8.0}] [expr {$ymid + 0.5}]
rect metal7 [expr {$xcap - 7.3}] [expr {$ymid + 3.5}] 140.1 [expr {$ymid + 6.0}]
foreach {column line kind} $caps {
    set x [expr {$xcap + $cap_pitch_x * $column}]
    if {$kind eq "F"} {
        set x [expr {$x + 6.0}]
        if {$line == 0} {
            rect metal6 [expr {$x - 1.0}] [expr {$ylow - 1.0}] [expr {$x + 1.0}] [expr {$ymid + 0.5}]
        } else {
            rect metal6 [expr {$x - 1.0}] [expr {$ymid - 1.5}] [expr {$x + 1.0}] [expr {$yhigh + 1.0}]
        }
    } else {
        set x [expr {$x - 6.0}]
        if {$line == 0} {
            rect metal6 [expr {$x - 1.3}] [expr {$ylow - 1.0}] [expr {$x + 1.3}] [expr {$ylow + 3.4}]
            rect via6 [expr {$x - 1.3}] [expr {$ylow + 0.9}] [expr {$x + 1.3}] [expr {$ylow + 3.4}]
            rect metal7 [expr {$x - 1.3}] [expr {$ylow + 0.9}] [expr {$x + 1.3}] [expr {$ymid + 4.0}]
        } else {
            rect metal6 [expr {$x - 1.3}] [expr {$ymid + 3.5}] [expr {$x + 1.3}] [expr {$yhigh + 1.0}]
            rect via6 [expr {$x - 1.3}] [expr {$ymid + 3.5}] [expr {$x + 1.3}] [expr {$ymid + 6.0}]
        }
    }
}

# Join the bottom plates, p on Metal5 buses and vss down to Metal1
set ybottom [expr {$ycap - 15.01}]
set ytop [expr {$ycap + $cap_pitch_y + 15.01}]
rect metal5 2.0 4.0 [expr {$xcap + 2 * $cap_pitch_x + 3.0}] 6.0
rect metal5 2.0 [expr {$ytop + 3.5}] [expr {$xcap + 3 * $cap_pitch_x + 3.0}] [expr {$ytop + 5.5}]
rect metal5 2.0 4.0 4.0 [expr {$ytop + 5.5}]
foreach {column line kind} $caps {
    set x [expr {$xcap + $cap_pitch_x * $column}]
    if {$kind eq "F"} {
        if {$line == 0} {
            rect metal5 [expr {$x - 1.0}] 4.0 [expr {$x + 1.0}] [expr {$ybottom + 0.5}]
        } else {
            rect metal5 [expr {$x - 1.0}] [expr {$ytop - 0.5}] [expr {$x + 1.0}] [expr {$ytop + 5.5}]
        }
    } else {
        if {$line == 0} {
            rect metal5 [expr {$x - 1.3}] [expr {$ybottom - 1.6}] [expr {$x + 1.3}] [expr {$ybottom + 0.5}]
            stack $x [expr {$ybottom - 1.3}] metal4 metal5
            rect metal4 [expr {$x - 1.3}] 1.0 [expr {$x + 1.3}] [expr {$ybottom}]
            stack $x 2.0 metal1 metal4
        } else {
            rect metal5 [expr {$x - 1.3}] [expr {$ytop - 0.5}] [expr {$x + 1.3}] [expr {$ytop + 1.6}]
            stack $x [expr {$ytop + 1.3}] metal4 metal5
            rect metal4 [expr {$x - 1.3}] [expr {$ytop}] [expr {$x + 1.3}] [expr {$yrow - 8.0}]
            stack $x [expr {$yrow - 9.0}] metal1 metal4
        }
    }
}

# Bring a from the row's end down to the TopMetal2 bus
stack 138.8 [track_y bottom 2] metal2 metal7
rect metal7 137.5 [expr {$ymid + 3.5}] 140.1 [track_y bottom 2]

puts "mult: placing the transistors"

# Place the rows from the bottom. A transistor is name, w and l of one finger, fingers, drain, gate
# and source, and its strips alternate drain and source from the left. A resistor is name, w, l of
# one segment, segments in series and its two ends. tap is a substrate tie in an n row and a well tie
# in a p row, and well NET starts an n-well on NET.
# The copy followers (MF1, MW1, MN1) and their sinks (MF2, MW2, MN2) are split in halves and placed
# N W F F W N about one centre. Each follower has a well of its own, because its body is its source.
# The fold sinks MA5 and MA6 are split in halves and placed A B B A, because their match sets the
# follower amplifier's offset in the 5 kHz range.
# The memory device MM sits with the return path, beside MC, MS and the switches at r and k.
# The power-down pulls sit at the right ends of the n bias row and the p bias row, clear of the matched groups.
set rows {
    r {
        {RB8 1 14 1 b8s vss}
        {RB10 1 22.2 1 b10s vss}
        {RB11 1 22.2 3 vdd b11s}
        {RB14 1 31 5 b14s vss}
        {RB18 1 23 4 b18s vss}
        {RB15 0.5 22.2 3 vdd b15s}
        {RB16 1 22.2 2 b16s vss}
        {RF2 1 11.1 1 f2s vss}
        {RW2 1 11.1 1 w2s wns}
        {RN2 1 11.1 1 n2s nns}
        {RF4 1 22.2 3 vdd f4s}
        {RW4 1 22.2 3 wps w4s}
        {RN4 1 22.2 3 nps n4s}
        {RF5 1 20 1 vdd f5s}
        {RW5 1 20 1 vdd w5s}
        {RN5 1 20 1 vdd n5s}
        {RR1 1 20 1 vdd r1s}
        {RS 0.5 22.2 1 msd vss}
        {RM 1 22.2 2 mmd vss}
    }
    n {
        {tap}
        {MN2a 8 4 2 zn vbnd n2s}
        {MW2a 8 4 2 zw vbnd w2s}
        {MF2a 8 4 2 zs vbnd f2s}
        {tap}
        {MF2b 8 4 2 zs vbnd f2s}
        {MW2b 8 4 2 zw vbnd w2s}
        {MN2b 8 4 2 zn vbnd n2s}
        {tap}
        {MN3 8 1 2 yn vbcf zn}
        {MW3 8 1 2 yw vbcf zw}
        {MF3 8 1 2 ys vbcf zs}
        {SW_M1 2 0.5 1 wns rngb vss}
        {SN_M1 2 0.5 1 nns rng vss}
        {tap}
        {MC 8 1 4 r vbcm q}
        {MS 9.4 4 1 q vbnd msd}
        {MM 8 4 1 q g mmd}
        {tap}
        {RN_MN 1.5 0.45 1 r holdb n}
        {KR_MN 1.5 0.45 1 k hold r}
        {KV_MN 1.5 0.45 1 k holdb vmn}
        {AZ_MN 1.5 0.45 1 g az k}
        {MZN 0.75 0.45 1 g azb g}
        {tap}
    }
    p {
        {well xn}
        {MN1a 10 1 1 zn a xn}
        {well xw}
        {MW1a 10 1 1 zw a xw}
        {well xs}
        {MF1a 10 1 1 zs gs xs}
        {MF1b 10 1 1 zs gs xs}
        {well xw}
        {MW1b 10 1 1 zw a xw}
        {well xn}
        {MN1b 10 1 1 zn a xn}
        {well vdd}
        {MN4 4 4 1 yn vbpd n4s}
        {MW4 4 4 1 yw vbpd w4s}
        {MF4 4 4 1 ys vbpd f4s}
        {tap}
        {MN5 4 2 1 xn yn n5s}
        {MW5 4 2 1 xw yw w5s}
        {MF5 4 2 1 xs ys f5s}
        {SW_M2 2 0.5 1 wps rng vdd}
        {SW_M3 1 0.5 1 yw rngb vdd}
        {SN_M2 2 0.5 1 nps rngb vdd}
        {SN_M3 1 0.5 1 yn rng vdd}
        {tap}
        {MR1 4 2 1 rd ys r1s}
        {MRC 8 1 2 r vpc rd}
        {RN_MP 3 0.45 1 n hold r}
        {KR_MP 3 0.45 1 r holdb k}
        {KV_MP 3 0.45 1 vmn hold k}
        {AZ_MP 3 0.45 1 k azb g}
        {MZP 1.5 0.45 1 g az g}
        {tap}
    }
    n {
        {tap}
        {MB0 4 4 1 ib ib vss}
        {MB1 1.2 4 1 vbp ib vss}
        {MB5 1.2 4 1 vpc ib vss}
        {MB12 1.2 4 1 vbpd ib vss}
        {tap}
        {MB4 16 2 1 vbn2 vbn2 vss}
        {MB8 1 3 1 vbca vbca b8s}
        {MB10 16 4 1 vbnd vbnd b10s}
        {MB14 4 1 1 vbcf vbcf b14s}
        {MB18 1 1 1 vbcm vbcm b18s}
        {MB16 8 4 1 vmn vmn b16s}
        {tap}
        {MD5 8 2 1 dref dref vss}
        {MD6 16 2 1 dp dref vss}
        {MA13 8 2 2 fp dref vss}
        {MA14 8 2 2 fm dref vss}
        {tap}
        {MA5a 8 4 2 fp vbn2 vss}
        {MA6a 8 4 2 fm vbn2 vss}
        {tap}
        {MA6b 8 4 2 fm vbn2 vss}
        {MA5b 8 4 2 fp vbn2 vss}
        {MA7 12 1 2 gp vbca fp}
        {MA8 12 1 2 s vbca fm}
        {tap}
        {H_MN 1.5 0.45 1 s hold a}
        {GS1_MN 1.5 0.45 1 s holdb gs}
        {GS2_MN 1.5 0.45 1 a hold gs}
        {tap}
        {PD_IB 0.5 0.5 1 ib pd vss}
        {PD_VBN2 0.5 0.5 1 vbn2 pd vss}
        {PD_VBCA 0.5 0.5 1 vbca pd vss}
        {PD_VBND 0.5 0.5 1 vbnd pd vss}
        {tap}
        {PD_VBCF 0.5 0.5 1 vbcf pd vss}
        {PD_VBCM 0.5 0.5 1 vbcm pd vss}
        {PD_VMN 0.5 0.5 1 vmn pd vss}
        {PD_DREF 0.5 0.5 1 dref pd vss}
        {tap}
    }
    p {
        {well t1}
        {MA1 10 2 4 fp p t1}
        {MA2 10 2 4 fm a t1}
        {tap}
        {well t2}
        {MA3 10 2 4 fp ref t2}
        {MA4 10 2 4 fm ns t2}
        {tap}
        {well vdd}
        {MA9 8 4 2 gp gp vdd}
        {MA11 8 4 2 hm gp vdd}
        {MA12 8 1 2 s vpc hm}
        {tap}
        {H_MP 3 0.45 1 a holdb s}
        {GS1_MP 3 0.45 1 gs hold s}
        {GS2_MP 3 0.45 1 gs holdb a}
        {MT1 2 4 1 t1 dp vdd}
        {MT2 2 4 1 t2 dp vdd}
        {tap}
    }
    p {
        {well vdd}
        {MB2 4 4 1 vbp vbp vdd}
        {MB3 4 4 1 vbn2 vbp vdd}
        {MB6 1 5 1 vpc vpc vdd}
        {tap}
        {MB7 4 4 1 vbca vbp vdd}
        {MB9 4 4 1 vbnd vbp vdd}
        {MB11 4 4 1 vbpd vbpd b11s}
        {tap}
        {MB13 4 4 1 vbcf vbp vdd}
        {MB17 4 4 1 vbcm vbp vdd}
        {MB15 2 4 1 vmn vbpd b15s}
        {tap}
        {MD1 1 14 1 dref vbp vdd}
        {tap}
        {MD2 4 5 1 dw vbp vdd}
        {MD3 1 0.5 1 dref rng dw}
        {MD4 1 0.5 1 dref holdb dw}
        {MD7 2 4 1 dp dp vdd}
        {tap}
        {PU_VBP 0.5 0.5 1 vbp pdn vdd}
        {PU_VPC 0.5 0.5 1 vpc pdn vdd}
        {PU_VBPD 0.5 0.5 1 vbpd pdn vdd}
        {PU_DP 0.5 0.5 1 dp pdn vdd}
        {tap}
    }
}

# Give a vertical Metal3 line to each net that leaves its channel.
# xs and xn rise from the middle of the resistor row, away from each other and from n and p,
# because the copy nodes' coupling to their neighbours moves the ratio of the two ranges.
set spines {xs 66.0 xn 84.0 xw 131.0 a 138.8 p 141.0 g 144.0 n 146.5 s 148.5
    ys 150.0 yw 152.0 yn 154.0 vdd 156.0}

# Alternate signal nets with bias and control nets, which shield them from each other
set spine_x 158.0
foreach net {
    ib gs vbp gp vbpd hm vbn2 fp vbca fm vbnd zs vbcf zw vbcm zn vpc t1 vmn t2 dref r dp rd
    dw k rng q rngb wns hold wps holdb nns az nps azb ref b8s ns
    b10s b11s b14s b18s b15s b16s f2s w2s n2s f4s w4s n4s f5s w5s n5s r1s msd mmd pd pdn
} {
    dict set spines $net $spine_x
    set spine_x [expr {$spine_x + 1.0}]
}
set ring_nets {vss}
set gap 1.6
set track_pitch 1.0

# Find the finger pitch and active width of a transistor
proc finger {l} {
    return [expr {$l + 0.38}]
}
proc active_width {l nf} {
    return [expr {$nf * [finger $l] + 0.3}]
}

# Collect the nets of each channel. Row r has its lower terminals in channel r - 1
# and its upper ones (gates, resistor tops) in channel r.
set uses [dict create]
proc use {channel net role} {
    global uses
    dict lappend uses $channel $net $role
}
set row_index 0
set heights {}
foreach {kind entries} $rows {
    incr row_index
    set below [expr {$row_index - 1}]
    set height 2.0
    set body vss
    foreach entry $entries {
        switch [lindex $entry 0] {
            tap {use $below $body down}
            well {set body [lindex $entry 1]; use $below $body down}
            default {
                if {$kind eq "r"} {
                    lassign $entry name w l count first last
                    use $row_index $first up
                    use [expr {$count % 2 ? $below : $row_index}] $last [expr {$count % 2 ? "down" : "up"}]
                    set height [expr {max($height, $l + 0.86)}]
                } else {
                    lassign $entry name w l nf drain gate source
                    use $below $drain down
                    use $below $source down
                    use $row_index $gate up
                    set height [expr {max($height, $w)}]
                }
            }
        }
    }
    lappend heights $height
}

# List the bias, supply and control nets, which may run beside anything
set quiet {vdd vss ib vbp vbpd vbn2 vbca vbnd vbcf vbcm vpc vmn dref dp dw hold holdb az azb rng rngb pd pdn
    b8s b10s b11s b14s b18s b15s b16s f2s w2s n2s f4s w4s n4s f5s w5s n5s r1s msd mmd}

# Alternate signal and quiet nets within a group of tracks
proc interleave {nets} {
    global quiet
    set signals [lmap net $nets {expr {$net in $quiet ? [continue] : $net}}]
    set others [lmap net $nets {expr {$net in $quiet ? $net : [continue]}}]
    set order {}
    while {[llength $signals] || [llength $others]} {
        if {[llength $signals]} {
            lappend order [lindex $signals 0]
            set signals [lrange $signals 1 end]
        }
        if {[llength $others]} {
            lappend order [lindex $others 0]
            set others [lrange $others 1 end]
        }
    }
    return $order
}

# Order each channel's tracks as rising nets, shared nets, then falling nets,
# so that a stub rising from below meets a stub falling from above only by x
set channel_nets [dict create]
dict for {channel list} $uses {
    set up {}
    set down {}
    foreach {net role} $list {
        if {$role eq "up"} {lappend up $net} else {lappend down $net}
    }
    set up [lsort -unique $up]
    set down [lsort -unique $down]
    set rising [lmap net $up {expr {$net in $down ? [continue] : $net}}]
    set shared [lmap net $up {expr {$net in $down ? $net : [continue]}}]
    set falling [lmap net $down {expr {$net in $up ? [continue] : $net}}]
    dict set channel_nets $channel [concat [interleave $rising] [interleave $shared] [interleave $falling]]
}

# Stop on a net that leaves its channel without a spine
set seen [dict create]
dict for {channel nets} $channel_nets {
    foreach net $nets {dict lappend seen $net $channel}
}
dict for {net channels} $seen {
    if {[llength $channels] > 1 && ![dict exists $spines $net] && $net ni $ring_nets} {
        error "net $net is in channels $channels and has no spine"
    }
}

# Stack channels and rows upward from the resistor row
set channel_y [dict create]
set row_y {}
set y [expr {[track_y top 4] + 1.2}]
for {set channel 0} {$channel <= $row_index} {incr channel} {
    dict set channel_y $channel $y
    set count [llength [dict get $channel_nets $channel]]
    set y [expr {$y + $track_pitch * ($count - 1) + 1.35}]
    if {$channel < $row_index} {
        lappend row_y $y
        set y [expr {$y + [lindex $heights $channel] + 1.9}]
    }
}
set top_y [expr {$y + 0.5}]
proc net_y {channel net} {
    global channel_nets channel_y track_pitch
    set index [lsearch [dict get $channel_nets $channel] $net]
    return [expr {[dict get $channel_y $channel] + $track_pitch * $index}]
}

# Drop a Metal1 stub from y to the net's track and record it
set stubs {}
proc drop {channel net x y} {
    global stubs
    set track [net_y $channel $net]
    set direction [expr {$y < $track ? "up" : "down"}]
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $track) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $track) + 0.15}]
    rect via1 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$track + 0.15}]
    lappend stubs [list $channel $net $x $direction]
}

# Draw a tie strip of a row, 1 um wide.
# A substrate tie runs the whole height of its n row, because the far ends of the 16 um
# devices would otherwise lie more than 20 um from every tie (LU.b).
proc strip {kind x y height net channel} {
    if {$kind eq "n"} {
        set top [expr {$y + max($height, 2.0)}]
        rect psd $x $y [expr {$x + 1.0}] $top
        rect psc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$top - 0.2}]
    } else {
        set top [expr {$y + 2.0}]
        rect nsd $x $y [expr {$x + 1.0}] $top
        rect nsc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$top - 0.2}]
    }
    rect metal1 $x $y [expr {$x + 1.0}] $top
    drop $channel $net [expr {$x + 0.5}] $y
}

set row_index 0
foreach {kind entries} $rows {
    set base [lindex $row_y $row_index]
    set height [lindex $heights $row_index]
    incr row_index
    set below [expr {$row_index - 1}]
    set x 3.0
    set body vss
    set well_start ""
    foreach entry $entries {
        switch [lindex $entry 0] {
            tap {
                strip $kind $x $base $height $body $below
                set x [expr {$x + 1.0 + $gap}]
            }
            well {
                if {$well_start ne ""} {
                    rect nwell $well_start [expr {$base - 0.8}] [expr {$x - $gap + 0.8}] [expr {$base + $height + 0.8}]
                    set x [expr {$x - $gap + 3.0}]
                }
                set body [lindex $entry 1]
                set well_start $x
                strip $kind [expr {$x + 0.8}] $base $height $body $below
                set x [expr {$x + 1.8 + $gap}]
            }
            default {
                if {$kind eq "r"} {
                    # Join segments 2 um apart at the bottom and the top in turn
                    lassign $entry name w l count first last
                    set top [expr {$base + $l + 0.86}]
                    set pad [expr {$w / 2.0 - 0.02}]
                    for {set segment 0} {$segment < $count} {incr segment} {
                        set cx [expr {$x + 1.0 + 2.0 * $segment}]
                        device ${name}_$segment rhigh [expr {$cx - $w / 2.0}] $base w $w l $l bar 0 guard 0 vias 0
                        foreach layer {{7 0} {111 0}} {
                            lappend marks [list {*}$layer [expr {$cx - $w / 2.0 - 0.18}] [expr {$base - 0.18}] \
                                [expr {$cx + $w / 2.0 + 0.18}] [expr {$top + 0.18}]]
                        }
                        if {$segment > 0} {
                            if {$segment % 2} {
                                rect metal1 [expr {$cx - 2.0}] [expr {$base + 0.045}] $cx [expr {$base + 0.335}]
                            } else {
                                rect metal1 [expr {$cx - 2.0}] [expr {$top - 0.335}] $cx [expr {$top - 0.045}]
                            }
                        }
                    }
                    drop $row_index $first [expr {$x + 1.0}] [expr {$top - 0.2}]
                    if {$count % 2} {
                        drop $below $last $cx [expr {$base + 0.2}]
                    } else {
                        drop $row_index $last $cx [expr {$top - 0.2}]
                    }
                    set x [expr {$x + 2.0 * $count}]
                    continue
                }
                lassign $entry name w l nf drain gate source
                set width [active_width $l $nf]
                set center [expr {$x + $width / 2.0}]
                set origin [expr {$base + $w / 2.0 + 0.095}]
                if {$kind eq "n"} {
                    device $name sg13_hv_nmos [expr {$x}] [expr {$origin - $w / 2.0 - 0.275}] \
                        w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
                } else {
                    device $name sg13_hv_pmos [expr {$x - 0.62}] [expr {$origin - $w / 2.0 - 0.715}] \
                        w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
                }
                for {set strip 0} {$strip <= $nf} {incr strip} {
                    set sx [expr {$center + ($strip - $nf / 2.0) * [finger $l]}]
                    drop $below [expr {$strip % 2 ? $source : $drain}] $sx [expr {$base + 0.2}]
                }
                set pad [expr {$origin + $w / 2.0}]
                set reach [expr {($nf - 1) / 2.0 * [finger $l]}]
                rect metal1 [expr {$center - $reach - 0.215}] [expr {$pad + 0.02}] [expr {$center + $reach + 0.215}] [expr {$pad + 0.23}]
                drop $row_index $gate $center [expr {$pad + 0.17}]
                set x [expr {$x + $width + $gap}]
            }
        }
    }
    if {$well_start ne ""} {
        rect nwell $well_start [expr {$base - 0.8}] [expr {$x - $gap + 0.8}] [expr {$base + $height + 0.8}]
    }
    puts "mult: row $row_index ($kind) ends at x [format %.1f $x]"
}

set spine_ends [dict create]

puts "mult: placing the memory and compensation capacitors"

# Place the memory capacitor, two MIM units g over vss, beside the main array
set xmemory 166.01
foreach line {0 1} {
    set y [expr {$ycap + $cap_pitch_y * $line}]
    device cm$line cap_cmim [expr {$xmemory - 15.01}] [expr {$y - 15.01}] w $unit l $unit
    rect metal6 [expr {$xmemory + 13.0}] [expr {$y - 1.0}] 184.5 [expr {$y + 1.0}]
    rect metal5 148.2 [expr {$y - 1.0}] [expr {$xmemory - 14.0}] [expr {$y + 1.0}]
}
rect metal6 182.5 [expr {$ycap - 1.0}] 184.5 [expr {$ytop + 2.9}]
rect metal6 [expr {[dict get $spines g] - 1.3}] [expr {$ytop + 0.9}] 184.5 [expr {$ytop + 2.9}]
stack [dict get $spines g] [expr {$ytop + 1.9}] metal3 metal6
rect metal5 148.2 2.0 149.8 [expr {$ycap + $cap_pitch_y + 1.0}]
stack 149.0 2.0 metal1 metal5

# Place the compensation capacitors at ys, yw and yn, over vdd, in a column to the right.
# ys takes 12 um by 3 um, yn two units 12 um and 11 um long.
set xcomp 194.6
set compensation {ys cyys 10.0 3 212.0 97.0 yw cyyw 26.0 12 208.0 92.5
    yn cyyn0 46.0 12 204.0 88.0 yn cyyn1 66.5 11 204.0 88.0}
foreach {net name y length riser level} $compensation {
    device $name cap_cmim [expr {$xcomp - 6.6}] [expr {$y - $length / 2.0 - 0.6}] w 12 l $length
    rect metal6 [expr {$xcomp + 5.0}] [expr {$y - 1.0}] [expr {$riser + 1.0}] [expr {$y + 1.0}]
    rect metal6 [expr {$riser - 1.0}] [expr {$y - 1.0}] [expr {$riser + 1.0}] [expr {$level + 1.0}]
    rect metal6 [dict get $spines $net] [expr {$level - 1.0}] [expr {$riser + 1.0}] [expr {$level + 1.0}]
    stack [dict get $spines $net] $level metal3 metal6
    rect metal5 186.0 [expr {$y - 1.0}] [expr {$xcomp - 6.0}] [expr {$y + 1.0}]
    dict lappend spine_ends $net $level
}
rect metal5 186.0 [expr {10.0 - 1.0}] 188.0 102.5
rect metal5 [dict get $spines vdd] 100.5 188.0 102.5
stack [dict get $spines vdd] 101.5 metal3 metal5

puts "mult: wiring the transistors"

# Stop on a rising and a falling stub that would touch
foreach first $stubs {
    lassign $first channel net x direction
    if {$direction ne "up"} continue
    foreach second $stubs {
        lassign $second other_channel other_net other_x other_direction
        if {$other_channel != $channel || $other_direction ne "down" || $other_net eq $net} continue
        if {abs($x - $other_x) < 0.5 && [net_y $channel $net] > [net_y $channel $other_net] - 0.5} {
            error "stubs of $net and $other_net touch at x $x in channel $channel"
        }
    }
}

# Run each track from its stubs to its spine, or to the ring for vss
proc reach_spine {net y} {
    global spine_ends spines
    set x [dict get $spines $net]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    dict lappend spine_ends $net $y
    return $x
}
dict for {channel nets} $channel_nets {
    foreach net $nets {
        set xs {}
        foreach stub $stubs {
            lassign $stub stub_channel stub_net x
            if {$stub_channel == $channel && $stub_net eq $net} {lappend xs $x}
        }
        set y [net_y $channel $net]
        if {[dict exists $spines $net]} {
            lappend xs [reach_spine $net $y]
        } elseif {$net in $ring_nets} {
            lappend xs 0.5
            rect via1 0.35 [expr {$y - 0.15}] 0.65 [expr {$y + 0.15}]
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    }
}

# Bring the resistor and capacitor nets to their spines
reach_spine xs [track_y top 2]
reach_spine xn [track_y top 3]
set y [track_y top 4]
rect metal2 [unit_x -27] [expr {$y - 0.15}] [reach_spine s $y] [expr {$y + 0.15}]
reach_spine xw [track_y bottom 3]
dict lappend spine_ends a [track_y bottom 2]
rect metal5 120.0 [expr {$ytop + 3.5}] [expr {[dict get $spines p] + 1.3}] [expr {$ytop + 5.5}]
stack [dict get $spines p] [expr {$ytop + 4.5}] metal3 metal5
dict lappend spine_ends p [expr {$ytop + 4.5}]
rect metal6 130.0 [expr {$ymid - 1.5}] [expr {[dict get $spines n] + 1.3}] [expr {$ymid + 0.5}]
stack [dict get $spines n] [expr {$ymid - 0.5}] metal3 metal6
dict lappend spine_ends n [expr {$ymid - 0.5}]
dict lappend spine_ends g [expr {$ytop + 1.9}]
dict lappend spine_ends vdd 101.5

dict for {net ends} $spine_ends {
    set x [dict get $spines $net]
    rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ends] - 0.5}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.5}]
}

puts "mult: drawing the substrate ties"

# Surround the cell with substrate ties, with one more strip under the rhigh row
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}
set right 218.0
tie 0.0 0.0 $right 1.0
tie 0.0 $top_y $right [expr {$top_y + 1.0}]
tie 0.0 0.0 1.0 [expr {$top_y + 1.0}]
tie [expr {$right - 1.0}] 0.0 $right [expr {$top_y + 1.0}]
tie 1.0 [expr {$yrow - 9.5}] [expr {$right - 1.0}] [expr {$yrow - 8.5}]

puts "mult: labelling"

# Label the ports on their spines, vss on the ring
pin vss metal1 0.5 50.0
foreach net {vdd p n ns ref ib rng rngb hold holdb az azb pd pdn} {
    set x [dict get $spines $net]
    pin $net metal3 $x [tcl::mathfunc::max {*}[dict get $spine_ends $net]]
}

puts "mult: writing [file join $out mult.gds]"
write_marks [file join $out marks.gds] mult_rhigh_marks $marks
gds readonly true
gds read [file join $out marks.gds]
load mult
box 0 0 0 0
getcell mult_rhigh_marks
select top cell
puts "mult: [box values]"
gds write [file join $out mult.gds]
quit -noprompt
