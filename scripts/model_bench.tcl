# Matkap model against the transistors

source [file join [file dirname [info script]] model_read.tcl]

set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set pi      3.141592653589793

# Load the kit's compiled models in each run folder, and find the benches' sourced scripts
set channel [open [file join $dir .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck"
puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
foreach osdi [lsort [glob $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    puts $channel "osdi $osdi"
}
close $channel

# Run one deck body at this corner and read the figures that it must print
proc simulate {name body names} {
    global root dir header netlist
    puts "model: simulating $name at $::env(SIGNOFF_CORNER)"
    set channel [open $body]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel "* model: $name\n.include $header\n.include $netlist"
    puts $channel [string map [list {$ROOT} $root] [join $lines \n]]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        puts $output
        error "$name: ngspice failed"
    }
    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^.*(Error|failed|out of interval).*$} $output line]} {
        error "$name: $line"
    }
    return [read_figures $output $names]
}

cd $dir

# Block simulations
set mult [simulate mult $root/benches/mult_ac.sp {ceq_wide_pf ceq_narrow_pf loss_wide_deg loss_narrow_deg}]
set ota  [simulate ota $root/benches/ota.sp {ota_gain_db ota_ugf_mhz}]
set res  [simulate resistors $root/benches/model/resistors.sp {r_kohm rq_kohm}]
set bias [simulate bias $root/benches/bias.sp {bias_ok_us}]
set filter [simulate filter $root/benches/model/filter_ac.sp {cutoff_wide_hz cutoff_narrow_hz hold_pole_hz}]

# Fold the blocks into the biquad
# The OTA's finite gain A0 and unity-gain frequency wt add the summing node's resistor
# conductance Gs to each integrator as a loss Gs/A0 and a capacitance Gs/wt:
#   C1 = C (1 + 1/A0) + Gs1/wt,  a  = 1/RQ + Gs1/A0   (Gs1 = 1/Rin + 1/R21 + 1/RQ)
#   C2 = C (1 + 1/A0) + Gs2/wt,  G2 = Gs2/A0          (Gs2 = 1/R12)
#   w0^2 = (1/R^2 + a G2)/(C1 C2),  w0/Q = a/C1 + G2/C2,  K = (1/R^2)/(a G2 + 1/R^2)
# The multiplier's loss angle d grows with frequency, as from poles far above the cutoff, and the
# OTA's finite bandwidth takes w/wt off it, so each integrator gets a zero at
#   1/lag,  lag = tan(d)/w - 1/wt   (d read at the range's nominal cutoff w)
set r   [expr {[dict get $res r_kohm]*1e3}]
set rq  [expr {[dict get $res rq_kohm]*1e3}]
set a0  [expr {10**([dict get $ota ota_gain_db]/20.0)}]
set wt  [expr {2*$pi*[dict get $ota ota_ugf_mhz]*1e6}]
set gs1 [expr {2.0/$r + 1.0/$rq}]
set gs2 [expr {1.0/$r}]
set a   [expr {1.0/$rq + $gs1/$a0}]
set g2  [expr {$gs2/$a0}]
set params [dict create]
foreach range {wide narrow} nominal {50e3 5e3} {
    set c    [expr {[dict get $mult ceq_${range}_pf]*1e-12}]
    set c1   [expr {$c*(1 + 1/$a0) + $gs1/$wt}]
    set c2   [expr {$c*(1 + 1/$a0) + $gs2/$wt}]
    set w0   [expr {sqrt((1/($r*$r) + $a*$g2)/($c1*$c2))}]
    set f0   [expr {$w0/(2*$pi)}]
    set q    [expr {$w0/($a/$c1 + $g2/$c2)}]
    set gain [expr {(1/($r*$r))/($a*$g2 + 1/($r*$r))}]
    set lag  [expr {tan([dict get $mult loss_${range}_deg]*$pi/180)/(2*$pi*$nominal) - 1/$wt}]
    dict set params $range [list $f0 $q $gain $lag]
    puts [format "model: %s range from blocks: f0 %.1f Hz, Q %.4f, gain %.5f, lag %.4g s" \
        $range $f0 $q $gain $lag]
}

# Run the model with a stepped sine around each expected cutoff
lassign [dict get $params wide] f0w qw gw lagw
lassign [dict get $params narrow] f0n qn gn lagn
set tau [expr {1/(2*$pi*[dict get $filter hold_pole_hz])}]
set channel [open parameters.svh w]
puts $channel "// Model parameters at $env(SIGNOFF_CORNER), written by scripts/model_bench.tcl"
foreach {name value} [list F0_WIDE $f0w Q_WIDE $qw GAIN_WIDE $gw LAG_WIDE $lagw F0_NARROW $f0n \
        Q_NARROW $qn GAIN_NARROW $gn LAG_NARROW $lagn TAU_HOLD $tau \
        BIAS_DELAY [expr {[dict get $bias bias_ok_us]*1e-6}]] {
    puts $channel "defparam dut.$name = $value;"
}
close $channel
set defines [list -I$dir -Pmodel_tb.F3_WIDE=[biquad_f3 $f0w $qw] -Pmodel_tb.F3_NARROW=[biquad_f3 $f0n $qn]]
puts "model: running the model in Icarus"
exec iverilog -g2012 -o model.vvp -s model_tb {*}$defines $root/rtl/matkap_seq.sv \
    $root/model/matkap_model.sv $root/benches/model/model_tb.sv 2>@1
if {[catch {exec vvp -n model.vvp} output]} {
    puts $output
    error "the model run failed"
}
set channel [open model.log w]
puts $channel $output
close $channel

# Compare the cutoffs
foreach range {wide narrow} index {0 1} {
    lassign [read_tones $output $index] dc wake tones
    lassign [dict get $params $range] f0 q gain lag
    set cutoff [cutoff_from_tones $dc $tones]
    set transistor [dict get $filter cutoff_${range}_hz]
    set error [expr {abs($cutoff - $transistor)/$transistor*100}]
    puts [format "model_cutoff_%s_hz = %.2f" $range $cutoff]
    puts [format "transistor_cutoff_%s_hz = %.2f" $range $transistor]
    puts [format "model_f0_%s_hz = %.2f" $range $f0]
    puts [format "model_q_%s = %.4f" $range $q]
    puts [format "model_gain_%s = %.4f" $range $dc]
    puts [format "model_wake_%s_us = %.3f" $range $wake]
    puts [format "cutoff_error_%s_pct = %.3f" $range $error]
}
puts [format "model_tau_hold_us = %.4f" [expr {$tau*1e6}]]
