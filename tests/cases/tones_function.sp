* Tone reader of the function bench on tones of known gain

* Gains in dB of each tone against 0.125 V, offset of the wide range, offset and step of the narrow range,
* second rise of ready
.param widepass=0 widestop=-40 narrowpass=0 narrowstop=-40 wideoffset=-7m offset=3m step=5m tsecond=244u
.param trc=240u fwide=50k fnarrow=5k

* Wide tones until the range changes at trc, narrow tones after it
vwidelow tw a sin(0 {0.125*10^(widepass/20)} {fwide/10} 0 0 20)
vwidehigh a e sin(0 {0.125*10^(widestop/20)} {10*fwide} 0 0 -50)
vwideoffset e 0 {wideoffset}
vnarrowlow tn b sin(0 {0.125*10^(narrowpass/20)} {fnarrow/10} 0 0 35)
vnarrowhigh b c sin(0 {0.125*10^(narrowstop/20)} {10*fnarrow} 0 0 80)
voffset c d {offset}

* Output error that has decayed 160 us before the narrow window starts at 500 us
vstep d 0 pwl(0 0 {trc} 0 {trc+1n} {step} 340u {step} {340u+1n} 0)

* Gate the two sets of tones into outp, on a common mode of 1 V
vwidegate gw 0 pwl(0 1 {trc} 1 {trc+1n} 0)
vnarrowgate gn 0 pwl(0 0 {trc} 0 {trc+1n} 1)
ewide outp x poly(2) gw 0 tw 0 0 0 0 0 1
enarrow x y poly(2) gn 0 tn 0 0 0 0 0 1
vcmp y 0 1.0
vcmn outn 0 1.0

* Ready rises after the wake, falls at the range change and rises again at tsecond
vready ready 0 pwl(0 0 5u 0 {5u+1n} 1.2 {trc+0.5u} 1.2 {trc+0.5u+1n} 0 {tsecond} 0 {tsecond+1n} 1.2)

.control
set num_threads=1

* Set the gains and run for -D stop=T, with the windows of the run and a wide window of -D widewindow=T
alterparam widepass=$widepass
alterparam widestop=$widestop
alterparam narrowpass=$narrowpass
alterparam narrowstop=$narrowstop
alterparam tsecond=$tsecond
reset
tran 0.1u $stop 0 0.1u uic
let fwide = 50k
let fnarrow = 5k
let trc = 240u
let twide = 40u
let lwide = $widewindow
let tnarrow = 500u
let lnarrow = 1m
let tone = 0.125
let vd = v($output) - v(outn)
source benches/fixtures/tones.ctl
echo "result pass_wide_db = $&passwide"
echo "result pass_narrow_db = $&passnarrow"
echo "result stop_wide_db = $&stopwide"
echo "result stop_narrow_db = $&stopnarrow"
echo "result pass_db = $&passdb"
echo "result stop_db = $&stopdb"
echo "result range_change_error_mv = $&rcerr"
echo "result range_change_ready_us = $&rcready"
echo "result range_change_offset_mv = $&rcoffset"
echo "result range_change_offset_after_us = $&rcafter"
.endc
.end
