# Model bench reader tests

source scripts/model_read.tcl

set testname test_model
source [file join [file dirname [info script]] helpers.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the -3 dB point of known tones, listed upwards and downwards
foreach case {model_tones model_tones_reversed} {
    puts "test_model: reading tests/cases/$case.txt"
    set text [slurp tests/cases/$case.txt]
    foreach range {0 1} f3 {50000.0 5000.0} dc {1.0 0.5} wake {3.85 3.9} {
        set ok [expr {![catch {read_tones $text $range} result]}]
        if {$ok} {
            lassign $result got_dc got_wake tones
            set ok [expr {![catch {cutoff_from_tones $got_dc $tones} cutoff]}]
        } else {
            set cutoff $result
        }
        check "$case range $range cutoff $f3 Hz" \
            [expr {$ok && abs($cutoff - $f3) < 1e-4*$f3 && $got_dc == $dc && $got_wake == $wake}] \
            "read $cutoff"
    }
}

# A garbled line, a run without its DC gain, and tones that bracket no crossing must fail
foreach {case what} {model_tones_garbled "garbled tone" model_tones_nodc "missing DC gain" \
        model_tones_short "no bracketed crossing"} {
    set text [slurp tests/cases/$case.txt]
    set failed [catch {
        lassign [read_tones $text 0] dc wake tones
        cutoff_from_tones $dc $tones
    } message]
    check "$what fails" $failed "gave $message"
}

# A missing range must fail
check "missing range fails" [catch {read_tones [slurp tests/cases/model_tones_nodc.txt] 1}] "read a range that is not there"

# Read ngspice figures, and fail on a missing or garbled one
set text "c_pf = 5.002\nceq_wide_pf = 10.2787\nloss_wide_deg = -1.5\nota_gain_db = nan\n"
set figures [read_figures $text {c_pf ceq_wide_pf loss_wide_deg}]
check "figures read with their signs" \
    [expr {[dict get $figures ceq_wide_pf] == 10.2787 && [dict get $figures loss_wide_deg] == -1.5}] "read $figures"
check "missing figure fails" [catch {read_figures $text {ceq_narrow_pf}}] "read a figure that is not there"
check "figure that is not a number fails" [catch {read_figures $text {ota_gain_db}}] "read nan as a number"

# Check the -3 dB point of a second-order low pass against known Q
check "Butterworth f3 equals f0" [expr {abs([biquad_f3 50e3 [expr {1/sqrt(2)}]] - 50e3) < 0.01}] "[biquad_f3 50e3 0.7071]"
check "Q 0.5 f3 is 0.6436 f0" [expr {abs([biquad_f3 1.0 0.5] - 0.643594) < 1e-5}] "[biquad_f3 1.0 0.5]"

finish
