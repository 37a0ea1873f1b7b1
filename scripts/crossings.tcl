#!/usr/bin/env tclsh
# Runs at the crossings of the specification's ranges

set config crossings/crossings.toml
set outdir build/crossings
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 4}]

set crossings {
    slow_cold_high fast_hot_low fast_mos_slow_passives slow_mos_fast_passives
    low_logic_high_supply high_logic_low_supply
}
set figures {
    lshift {lshift_delay_ns lshift_static_high_na lshift_static_low_na lshift_novddl_out_v}
    bias {bias_branch_min_ua bias_branch_max_ua bias_ok_us bias_pd_na}
    ota {ota_gain_db ota_ugf_mhz ota_pm_deg}
    mult_ac {factor_wide factor_narrow ceq_ratio}
    ac {ratio cutoff_wide_hz cutoff_narrow_hz q_wide q_narrow}
    wake_wide {ready_us diff_mv cm_mv}
    headroom {headroom_wide_v headroom_narrow_v}
}

# List the runs
set runs {}
foreach corner $crossings {
    foreach bench {lshift bias ota mult_ac ac} {
        lappend runs [list $bench $corner]
    }
}
foreach corner {low_logic_high_supply high_logic_low_supply} {
    lappend runs [list wake_wide $corner]
}
foreach corner {slow_vcm_low slow_vcm_high fast_vcm_low fast_vcm_high} {
    lappend runs [list headroom $corner]
}
file mkdir $outdir

# Start one run and note when it ends
proc start {bench corner} {
    global config outdir running
    set log [file join $outdir $bench-$corner.log]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out [file join $outdir $bench-$corner]]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $bench $corner $log]
    dict set running $channel [open $log w]
    puts "crossings: started $bench at $corner"
}

proc collect {channel bench corner log} {
    global running results pending
    set out [dict get $running $channel]
    puts -nonewline $out [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel}]} {
        set status failed
    }
    close $out
    dict unset running $channel
    dict set results "$bench $corner" [list $status $log]
    puts "crossings: $bench at $corner $status"
    incr pending -1
}

set running [dict create]
set results [dict create]
set pending [llength $runs]
set queue $runs
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        set queue [lassign $queue run]
        start {*}$run
    }
    vwait pending
}

# Read the printed figures of each run
proc figure_values {log names} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        if {[regexp "\[ ,:\]$name=(\[^,\\s\]+)" $text -> value]} {
            lappend values "$name $value"
        } else {
            lappend values "$name missing"
        }
    }
    return $values
}

# Write the table
set failed 0
set table [open [file join $outdir results.md] w]
puts $table "| Bench | Corner | Status | Figures |"
puts $table "|---|---|---|---|"
foreach run $runs {
    lassign $run bench corner
    lassign [dict get $results "$bench $corner"] status log
    set values [figure_values $log [dict get $figures $bench]]
    if {$status ne "ok" || [string match "*missing*" $values]} {
        incr failed
        set status failed
    }
    puts $table "| $bench | $corner | $status | [join $values {, }] |"
}
close $table
puts "crossings: wrote [file join $outdir results.md], $failed of [llength $runs] runs failed"
exit [expr {$failed > 0}]
