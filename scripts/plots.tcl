# Datasheet plots

source [file join [file dirname [info script]] .. doc plot.tcl]

set root [pwd]
set out  [file normalize build/plots]
set config signoff/matkap.toml
file mkdir $out

# Run one bench at one corner unless its run folder is already there
proc simulate {bench corner} {
    global out config
    set dir $out/$bench-$corner/spec/$bench/$corner
    if {![file isdirectory $dir]} {
        puts "plots: running $bench at $corner"
        exec signoff sim $config $bench --corner $corner --samples 0 --out $out/$bench-$corner >@ stdout 2>@ stderr
    }
    if {![file isdirectory $dir]} {
        error "no run folder $dir"
    }
    return $dir
}

# Read whitespace columns of numbers, as ngspice's wrdata writes them
proc columns {file args} {
    if {![file isfile $file]} {error "missing $file"}
    set channel [open $file]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        set row {}
        foreach index $args {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {error "$file: not a number in '$line'"}
            lappend row $value
        }
        lappend rows {*}$row
    }
    close $channel
    if {[llength $rows] < 4} {error "$file holds fewer than two rows"}
    return $rows
}

# Magnitude response of both ranges at the three corners
proc response {} {
    global root
    set series {}
    foreach corner {typ slow fast} {
        set dir [simulate model $corner]
        foreach range {wide narrow} name {"50 kHz" "5 kHz"} {
            lappend series "$name, $corner" [columns $dir/response_$range.txt 0 1]
        }
    }
    plot::draw $root/doc/response.png $series -title "Magnitude response, extracted multiplier" \
        -xlabel "Frequency (Hz)" -ylabel "Gain (dB)" -xlog 1 -xrange {100 2e6} -yrange {-70 5} \
        -legend bottom-left
}

# Wake-up of both outputs with ready, in each range
proc wake {} {
    global root
    set series {}
    foreach range {wide narrow} name {"50 kHz" "5 kHz"} {
        set dir [simulate wake_$range typ]
        set rows [columns $dir/wake.txt 0 1 3 5]
        set outp {}
        set outn {}
        set ready {}
        set ready {}
        foreach {t p n r} $rows {
            lappend outp [expr {$t * 1e6}] $p
            lappend outn [expr {$t * 1e6}] $n
            lappend ready [expr {$t * 1e6}] [expr {0.5 + 0.5 * $r / 1.2}]
        }
        lappend series "outp, $name" $outp "outn, $name" $outn
    }
    lappend series "ready, 50 kHz" $ready
    plot::draw $root/doc/wake.png $series -title "Wake-up at typical, zero input, extracted multiplier" \
        -xlabel "Time (us), en rising at 0.3 us" -ylabel "Voltage (V), ready drawn from 0.5 to 1.0" -xrange {0 6} \
        -legend bottom-right
}

# Project a sampled waveform on frequency f over [from, to] by the trapezoid rule
# Each segment is cut at the window's ends with a linearly interpolated value, as meas integ does.
proc project {times values f from to} {
    set c 0.0
    set s 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        if {$t2 <= $from || $t1 >= $to || $t2 == $t1} continue
        set a [expr {max($t1, $from)}]
        set b [expr {min($t2, $to)}]
        set va [expr {$v1 + ($v2 - $v1) * ($a - $t1) / ($t2 - $t1)}]
        set vb [expr {$v1 + ($v2 - $v1) * ($b - $t1) / ($t2 - $t1)}]
        set wa [expr {2 * 3.141592653589793 * $f * $a}]
        set wb [expr {2 * 3.141592653589793 * $f * $b}]
        set c [expr {$c + 0.5 * ($b - $a) * ($va * cos($wa) + $vb * cos($wb))}]
        set s [expr {$s + 0.5 * ($b - $a) * ($va * sin($wa) + $vb * sin($wb))}]
    }
    return [expr {hypot($c, $s)}]
}

# Output spectrum at one fifth of each cutoff, in bins of half the tone over the THD window
proc spectrum {} {
    global root
    set series {}
    foreach range {wide narrow} name {"50 kHz range, 10 kHz tone" "5 kHz range, 1 kHz tone"} \
            tone {10e3 1e3} from {100e-6 300e-6} to {300e-6 2.3e-3} {
        set dir [simulate thd_$range typ]
        set times {}
        set values {}
        foreach {t v} [columns $dir/thd_wave.txt 0 1] {
            lappend times $t
            lappend values $v
        }
        set fundamental [project $times $values $tone $from $to]
        set points {}
        for {set bin 1} {$bin <= 24} {incr bin} {
            set f [expr {$bin * $tone / 2}]
            set level [project $times $values $f $from $to]
            lappend points [expr {$f / $tone}] [expr {max(-140.0, 20 * log10(max($level, 1e-30) / $fundamental))}]
        }
        lappend series $name $points
    }
    plot::draw $root/doc/thd.png $series -title "Output spectrum at 1.0 Vpp, typical, extracted multiplier" \
        -xlabel "Frequency, in multiples of the tone" -ylabel "Level (dBc)" -yrange {-140 5}
}

# Telemetry record through the model at the typical corner's block figures
proc record {} {
    global root out
    set dir [simulate model typ]
    if {![file isfile $dir/parameters.svh]} {error "no model parameters in $dir"}
    set work $out/record
    file mkdir $work
    cd $work
    puts "plots: running the telemetry record"
    exec iverilog -g2012 -o record.vvp -s record_tb -I$dir $root/rtl/matkap_seq.sv \
        $root/model/matkap_model.sv $root/model/record_tb.sv 2>@ stderr
    exec vvp -n record.vvp >@ stdout
    cd $root
    set channel [open $work/record.csv]
    gets $channel
    set input {}
    set output {}
    set ready {}
    foreach line [split [read $channel] \n] {
        if {$line eq ""} continue
        lassign [split $line ,] t vin vout r range
        lappend input [expr {$t / 1000.0}] $vin
        lappend output [expr {$t / 1000.0}] $vout
        lappend ready [expr {$t / 1000.0}] [expr {0.8 + 0.1 * $range}]
    }
    close $channel
    plot::draw $root/doc/record.png [list "input" $input "output" $output \
        "range, 0.8 low and 0.9 high" $ready] \
        -title "Telemetry record through the model, 50 kHz range, then 5 kHz from 2.5 ms" \
        -xlabel "Time (ms)" -ylabel "Differential voltage (V)" -yrange {0 1}
}

# Draw the plots named on the command line, or all
set plots [expr {$argc > 0 ? $argv : {response wake spectrum record}}]
foreach plot $plots {
    if {$plot ni {response wake spectrum record}} {
        error "unknown plot $plot"
    }
    $plot
}
