# Multiplier layout picture

lassign $argv gds png
set width 640

# Layers drawn from the bottom, with their colours
set layers {
    31/0 {220 220 180}
    1/0 {60 170 60}
    5/0 {200 40 40}
    128/0 {240 140 40}
    8/0 {40 80 220}
    10/0 {160 60 200}
    30/0 {40 170 200}
    50/0 {120 120 40}
    67/0 {200 120 160}
    36/0 {120 60 20}
    126/0 {230 200 60}
    134/0 {90 90 90}
}

# Read the GDS records into cells of boxes and placements
puts "mult_layout: reading $gds"
set channel [open $gds rb]
set data [read $channel]
close $channel
set position 0
set cells [dict create]
set used {}
while {$position + 4 <= [string length $data]} {
    binary scan $data @${position}Sucuc length type datatype
    if {$length < 4} break
    set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
    incr position $length
    switch -- $type {
        6 {set cell [string trimright $body \0]; dict set cells $cell {}}
        8 {set element box; set mirror 0; set angle 0}
        10 {set element place; set mirror 0; set angle 0}
        13 {binary scan $body S layer}
        14 {binary scan $body S kind}
        18 {set name [string trimright $body \0]; lappend used $name}
        26 {binary scan $body Su flags; set mirror [expr {($flags & 0x8000) != 0}]}
        28 {
            binary scan $body cuH14 exponent mantissa
            set angle [expr {round([scan $mantissa %lx] / 2.0 ** 56 * 16.0 ** (($exponent & 0x7f) - 64)) % 360}]
        }
        16 {binary scan $body I* xy}
        17 {
            if {$element eq "box"} {
                set xs {}
                set ys {}
                foreach {x y} $xy {lappend xs $x; lappend ys $y}
                dict lappend cells $cell [list box $layer/$kind \
                    [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            } elseif {$element eq "place"} {
                dict lappend cells $cell [list place $name {*}[lrange $xy 0 1] $mirror $angle]
            }
            set element ""
        }
    }
}
foreach cell [dict keys $cells] {
    if {$cell ni $used} {set top $cell}
}

# Flatten the top cell into boxes by layer
set shapes [dict create]
proc transform {x y dx dy mirror angle} {
    if {$mirror} {set y [expr {-$y}]}
    switch $angle {
        90 {lassign [list [expr {-$y}] $x] x y}
        180 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
        270 {lassign [list $y [expr {-$x}]] x y}
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}
proc flatten {cell chain} {
    global cells shapes
    foreach item [dict get $cells $cell] {
        if {[lindex $item 0] eq "box"} {
            lassign $item - layer x1 y1 x2 y2
            foreach {dx dy mirror angle} $chain {
                lassign [transform $x1 $y1 $dx $dy $mirror $angle] x1 y1
                lassign [transform $x2 $y2 $dx $dy $mirror $angle] x2 y2
            }
            dict lappend shapes $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        } else {
            lassign $item - name dx dy mirror angle
            flatten $name [list $dx $dy $mirror $angle {*}$chain]
        }
    }
}
flatten $top {}

# Scale the cell to the picture
set all {}
dict for {layer boxes} $shapes {lappend all {*}$boxes}
set left [tcl::mathfunc::min {*}[lmap box $all {lindex $box 0}]]
set bottom [tcl::mathfunc::min {*}[lmap box $all {lindex $box 1}]]
set right [tcl::mathfunc::max {*}[lmap box $all {lindex $box 2}]]
set upper [tcl::mathfunc::max {*}[lmap box $all {lindex $box 3}]]
set scale [expr {double($width) / ($right - $left)}]
set height [expr {int(ceil(($upper - $bottom) * $scale))}]

# Blend each layer's boxes into white rows
puts "mult_layout: drawing $top, $width by $height"
set white [lrepeat $width {255 255 255}]
set rows [lrepeat $height $white]
foreach {layer colour} $layers {
    if {![dict exists $shapes $layer]} continue
    set mask [dict create]
    foreach box [dict get $shapes $layer] {
        lassign $box x1 y1 x2 y2
        set column1 [expr {int(($x1 - $left) * $scale)}]
        set column2 [expr {max($column1, int(($x2 - $left) * $scale) - 1)}]
        set row1 [expr {int(($upper - $y2) * $scale)}]
        set row2 [expr {max($row1, min($height - 1, int(($upper - $y1) * $scale) - 1))}]
        for {set row $row1} {$row <= $row2} {incr row} {
            for {set column $column1} {$column <= $column2} {incr column} {
                dict set mask $row $column 1
            }
        }
    }
    lassign $colour red green blue
    dict for {row columns} $mask {
        set line [lindex $rows $row]
        foreach column [dict keys $columns] {
            lassign [lindex $line $column] r g b
            lset line $column [list [expr {($r + $red) / 2}] [expr {($g + $green) / 2}] [expr {($b + $blue) / 2}]]
        }
        lset rows $row $line
    }
}

# Write one PNG chunk with its CRC
proc chunk {type body} {
    return [binary format I [string length $body]]$type$body[binary format I [zlib crc32 $type$body]]
}

# Write the PNG, each row with filter 0
set raw ""
foreach line $rows {
    append raw \0 [binary format c* [concat {*}$line]]
}
set out [binary format H16 89504E470D0A1A0A]
append out [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append out [chunk IDAT [zlib compress $raw 9]]
append out [chunk IEND ""]
set channel [open $png wb]
puts -nonewline $channel $out
close $channel
puts "mult_layout: wrote $png"
