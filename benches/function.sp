* Matkap main function with the sequencer acting
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/spice/matkap.spice
.include $ROOT/benches/fixtures/top.sp

.param vddlon=1 iref=10u trc=400u

* Burst clock: one burst for the wake, one for the range change
vclka clksrc clkmid pulse(0 {vddl} 0.2u 1n 1n 49n 100n 42)
vclkb clkmid 0 pulse(0 {vddl} {trc-0.1u} 1n 1n 49n 100n 42)
vrst rstsrc 0 pwl(0 0 0.1u 0 0.101u {vddl})
ven ensrc 0 pwl(0 0 0.3u 0 0.301u {vddl})
vrange rangesrc 0 pwl(0 0 {trc} 0 {trc+1n} {vddl})

* Tones of 0.125 V differential each at f0/10 and 10 f0 of the range in use.
* trc is a whole number of periods of every tone, so the switch-over is continuous.
bip ipsrc 0 v = 1.0 + 0.0625*(time < {trc} ? sin(2*pi*5e3*time) + sin(2*pi*500e3*time) : sin(2*pi*500*(time - {trc})) + sin(2*pi*50e3*(time - {trc})))
bin insrc 0 v = 2.0 - v(ipsrc)

.control
set num_threads=1
tran 0.1u 2.9m 0 0.5u uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 2.899m
  echo "transient stopped early at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)

* Project the output on each tone over whole periods
let cw1 = vd*cos(2*pi*5e3*time)
let sw1 = vd*sin(2*pi*5e3*time)
let cw2 = vd*cos(2*pi*500e3*time)
let sw2 = vd*sin(2*pi*500e3*time)
meas tran iaw1 integ cw1 from=200u to=400u
meas tran ibw1 integ sw1 from=200u to=400u
meas tran iaw2 integ cw2 from=200u to=400u
meas tran ibw2 integ sw2 from=200u to=400u
let cn1 = vd*cos(2*pi*500*time)
let sn1 = vd*sin(2*pi*500*time)
let cn2 = vd*cos(2*pi*50e3*time)
let sn2 = vd*sin(2*pi*50e3*time)
meas tran ian1 integ cn1 from=900u to=2900u
meas tran ibn1 integ sn1 from=900u to=2900u
meas tran ian2 integ cn2 from=900u to=2900u
meas tran ibn2 integ sn2 from=900u to=2900u
meas tran dcn avg vd from=900u to=2900u
let awp = sqrt(iaw1^2 + ibw1^2)*2/200u
let aws = sqrt(iaw2^2 + ibw2^2)*2/200u
let anp = sqrt(ian1^2 + ibn1^2)*2/2m
let ans = sqrt(ian2^2 + ibn2^2)*2/2m
let passwide = 20*log10(awp/0.125)
let stopwide = 20*log10(aws/0.125)
let passnarrow = 20*log10(anp/0.125)
let stopnarrow = 20*log10(ans/0.125)
echo "pass_wide_db = $&passwide"
echo "pass_narrow_db = $&passnarrow"
echo "stop_wide_db = $&stopwide"
echo "stop_narrow_db = $&stopnarrow"

* Report the worse range of each
if abs(passwide) > abs(passnarrow)
  let passdb = passwide
else
  let passdb = passnarrow
end
if stopwide > stopnarrow
  let stopdb = stopwide
else
  let stopdb = stopnarrow
end
echo "pass_db = $&passdb"
echo "stop_db = $&stopdb"

* Output error when ready rises after the range change, against the settled narrow response.
* The 10 f0 tone still passes through the hold configuration, so it dominates this figure.
meas tran tready1 when v(ready)=0.6 rise=1
meas tran tready2 when v(ready)=0.6 rise=2
meas tran vready find vd at=$&tready2
let tr = tready2
let fit = dcn + (ian1*cos(2*pi*500*tr) + ibn1*sin(2*pi*500*tr))*2/2m + (ian2*cos(2*pi*50e3*tr) + ibn2*sin(2*pi*50e3*tr))*2/2m
let rcerr = 1000*abs(vready - fit)
let rcready = 1e6*(tready2 - 400u)
echo "range_change_error_mv = $&rcerr"
echo "range_change_ready_us = $&rcready"
.endc
.end
