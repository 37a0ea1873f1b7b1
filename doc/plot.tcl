# Line plots for the datasheet
# Each plot is written as ImageMagick's vector format (MVG) and turned into a PNG by magick.

namespace eval plot {
    variable colours {#1f4e9c #c0392b #27864a #8e44ad #d4880f #444444}
    variable font DejaVu-Sans
}

# Pick round tick values over a range
proc plot::ticks {low high {count 5}} {
    set span [expr {double($high) - $low}]
    if {$span <= 0} {error "empty axis range $low to $high"}
    set raw [expr {$span / $count}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} break
    }
    set ticks {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} \
            {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
    }
    return $ticks
}

# Keep a label inside MVG's single quotes
proc plot::quote {text} {
    string map {' \u2019 \\ /} $text
}

# Format a tick label, with k and M for large values
proc plot::label {value} {
    foreach {scale suffix} {1e6 M 1e3 k} {
        if {abs($value) >= $scale && abs($value / $scale - round($value / $scale)) < 1e-9} {
            return [format %.6g%s [expr {$value / $scale}] $suffix]
        }
    }
    return [format %.6g $value]
}

# Draw series {label points ...} into a PNG, points as {x y x y ...}
# Options: -title, -xlabel, -ylabel, -xlog 0|1, -xrange {low high}, -yrange {low high},
# -width, -height, -legend top-right|bottom-left|bottom-right|none.
proc plot::draw {png series args} {
    variable colours
    variable font
    array set option {-title "" -xlabel "" -ylabel "" -xlog 0 -xrange {} -yrange {} -width 640
        -height 360 -legend top-right}
    array set option $args
    set width $option(-width)
    set height $option(-height)
    set left 70
    set right 20
    set top 44
    set bottom 50

    # Find the data range
    set xs {}
    set ys {}
    foreach {name points} $series {
        if {[llength $points] < 4} {error "series $name has fewer than two points"}
        foreach {x y} $points {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "series $name holds a value that is not a number: $x $y"
            }
            if {$option(-xlog) && $x <= 0} {error "series $name has x = $x on a log axis"}
            lappend xs [expr {$option(-xlog) ? log10($x) : $x}]
            lappend ys $y
        }
    }
    if {$option(-xrange) ne ""} {
        lassign $option(-xrange) xlow xhigh
        if {$option(-xlog)} {
            set xlow [expr {log10($xlow)}]
            set xhigh [expr {log10($xhigh)}]
        }
    } else {
        set xlow [tcl::mathfunc::min {*}$xs]
        set xhigh [tcl::mathfunc::max {*}$xs]
    }
    if {$option(-yrange) ne ""} {
        lassign $option(-yrange) ylow yhigh
        set ylow [expr {double($ylow)}]
        set yhigh [expr {double($yhigh)}]
    } else {
        set ylow [tcl::mathfunc::min {*}$ys]
        set yhigh [tcl::mathfunc::max {*}$ys]
        set margin [expr {0.05 * ($yhigh - $ylow) + 1e-12}]
        set ylow [expr {$ylow - $margin}]
        set yhigh [expr {$yhigh + $margin}]
    }
    set plotwidth [expr {$width - $left - $right}]
    set plotheight [expr {$height - $top - $bottom}]
    set sx [expr {$plotwidth / ($xhigh - $xlow)}]
    set sy [expr {$plotheight / ($yhigh - $ylow)}]

    # Frame and title
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
    append mvg "font $font\nfont-size 12\nstroke none\nfill black\n"
    append mvg "text $left,16 '[plot::quote $option(-title)]'\n"

    # Grid and ticks
    append mvg "stroke #dddddd\nstroke-width 1\n"
    set xticks {}
    if {$option(-xlog)} {
        for {set decade [expr {int(floor($xlow))}]} {$decade <= int(ceil($xhigh))} {incr decade} {
            foreach factor {1 2 5} {
                set value [expr {$decade + log10($factor)}]
                if {$value >= $xlow - 1e-9 && $value <= $xhigh + 1e-9} {
                    set text [expr {$factor == 1 ? [plot::label [expr {10.0 ** $decade}]] : ""}]
                    lappend xticks $value $text
                }
            }
        }
    } else {
        foreach value [plot::ticks $xlow $xhigh 6] {
            lappend xticks $value [plot::label $value]
        }
    }
    foreach {value text} $xticks {
        set x [expr {$left + ($value - $xlow) * $sx}]
        append mvg "stroke #dddddd\nline $x,$top $x,[expr {$top + $plotheight}]\n"
        append mvg "stroke none\nfill black\ntext [expr {$x - 12}],[expr {$top + $plotheight + 16}] '$text'\n"
    }
    foreach value [plot::ticks $ylow $yhigh 5] {
        set y [expr {$top + ($yhigh - $value) * $sy}]
        append mvg "stroke #dddddd\nline $left,$y [expr {$left + $plotwidth}],$y\n"
        append mvg "stroke none\nfill black\ntext 8,[expr {$y + 4}] '[plot::label $value]'\n"
    }
    append mvg "stroke black\nfill none\nrectangle $left,$top [expr {$left + $plotwidth}],[expr {$top + $plotheight}]\n"
    append mvg "stroke none\nfill black\n"
    append mvg "text [expr {$left + $plotwidth / 2 - 40}],[expr {$height - 10}] '[plot::quote $option(-xlabel)]'\n"
    append mvg "text $left,[expr {$top - 8}] '[plot::quote $option(-ylabel)]'\n"

    # Series, held to the frame
    set index 0
    set legend {}
    foreach {name points} $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set runs {}
        set coordinates {}
        foreach {x y} $points {
            set xv [expr {$option(-xlog) ? log10($x) : $x}]
            if {$xv < $xlow || $xv > $xhigh || $y < $ylow || $y > $yhigh} {
                lappend runs $coordinates
                set coordinates {}
                continue
            }
            set px [expr {$left + ($xv - $xlow) * $sx}]
            set py [expr {$top + ($yhigh - $y) * $sy}]
            lappend coordinates [format %.1f,%.1f $px $py]
        }
        lappend runs $coordinates
        append mvg "stroke $colour\nstroke-width 1.5\nfill none\n"
        foreach run $runs {
            if {[llength $run] >= 2} {
                append mvg "polyline [join $run { }]\n"
            }
        }
        lappend legend $name $colour
        incr index
    }

    # Legend in the top right corner, or the bottom left one
    if {$option(-legend) ne "none"} {
        set y [expr {$top + 16}]
        set x [expr {$left + $plotwidth - 210}]
        if {$option(-legend) in {bottom-left bottom-right}} {
            set y [expr {$top + $plotheight - 16 * [llength $legend] / 2 + 8}]
        }
        if {$option(-legend) eq "bottom-left"} {
            set x [expr {$left + 10}]
        }
        foreach {name colour} $legend {
            append mvg "stroke $colour\nstroke-width 2\nline $x,[expr {$y - 4}] [expr {$x + 20}],[expr {$y - 4}]\n"
            append mvg "stroke none\nfill black\ntext [expr {$x + 26}],$y '[plot::quote $name]'\n"
            incr y 16
        }
    }

    # Render
    set file [file rootname $png].mvg
    set channel [open $file w]
    puts -nonewline $channel $mvg
    close $channel
    exec magick mvg:$file -strip PNG8:$png
    file delete $file
    puts "plot: wrote $png"
}
