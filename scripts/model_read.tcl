# Model bench readers

# Tell a finite decimal number, which Tcl's own test does not (it takes nan and inf)
proc is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# Read "name = number" lines into a dict, and fail on a named figure that is not a number
proc read_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        if {![is_number [dict get $figures $name]]} {
            error "figure $name is not a number: [dict get $figures $name]"
        }
    }
    return $figures
}

# Read the model testbench's lines for one range: its DC gain, wake time and tones
proc read_tones {text range} {
    set tones {}
    set dc ""
    set wake ""
    foreach line [split $text \n] {
        if {[regexp {^model_tb: range (\d) (\w+) (\S+)(?: gain (\S+))?$} $line -> r what value gain]} {
            if {$r != $range} continue
            foreach number [list $value {*}[expr {$gain eq "" ? {} : [list $gain]}]] {
                if {![is_number $number]} {
                    error "garbled model line: $line"
                }
            }
            switch $what {
                dc_gain {set dc $value}
                wake_us {set wake $value}
                tone {
                    if {$gain eq ""} {error "tone without gain: $line"}
                    lappend tones $value $gain
                }
                default {error "unknown model line: $line"}
            }
        } elseif {[regexp {^model_tb:} $line]} {
            error "garbled model line: $line"
        }
    }
    if {$dc eq "" || $wake eq "" || [llength $tones] < 4} {
        error "range $range: the model run gave no DC gain, wake time or tones"
    }
    return [list $dc $wake $tones]
}

# Find the -3 dB frequency of tones {frequency gain ...} against the DC gain
# The crossing is interpolated in dB against log frequency between the two tones that bracket it.
proc cutoff_from_tones {dc tones} {
    if {$dc <= 0} {error "DC gain $dc is not positive"}
    set target [expr {20*log10($dc) - 20*log10(sqrt(2))}]
    set sorted [lsort -real -index 0 [lmap {f g} $tones {list $f $g}]]
    set crossings {}
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        lassign $low f1 g1
        lassign $high f2 g2
        if {$g1 <= 0 || $g2 <= 0} {error "tone gain not positive"}
        set d1 [expr {20*log10($g1) - $target}]
        set d2 [expr {20*log10($g2) - $target}]
        if {$d1 >= 0 && $d2 < 0} {
            set x [expr {log($f1) + (log($f2) - log($f1))*$d1/($d1 - $d2)}]
            lappend crossings [expr {exp($x)}]
        }
    }
    if {[llength $crossings] != 1} {
        error "[llength $crossings] falling -3 dB crossings among the tones"
    }
    return [lindex $crossings 0]
}

# -3 dB frequency of a second-order low pass from f0 and Q
proc biquad_f3 {f0 q} {
    set a [expr {1.0 - 1.0/(2.0*$q*$q)}]
    return [expr {$f0*sqrt($a + sqrt($a*$a + 1.0))}]
}
