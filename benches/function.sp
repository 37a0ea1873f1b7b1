* Matkap main function with the sequencer acting
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/spice/matkap.spice
.include $ROOT/benches/fixtures/top.sp

.param vddlon=1 iref=10u

* Cutoffs, biquad RQ and Ceq of each range, and the 10 MHz clock period
.param fwide=50k fnarrow=5k rq=240k ceqwide=10p ceqnarrow=100p tclk=100n

* Decay time 2 RQ Ceq of each range, and en to ready (2 synchronizer, 30 hold and 5 settle cycles, one spare)
.param tauwide={2*rq*ceqwide} taunarrow={2*rq*ceqnarrow}
.param ten=0.3u tseq={38*tclk}

* Windows start 6 decay times after ready, where the transient is below 0.25 % of its start.
* The wide window holds one period of fwide/10, and the range changes at its end.
* The narrow window holds half a period of fnarrow/10.
.param twide={ten + tseq + 6*tauwide} lwide={10/fwide}
.param trc={twide + lwide}
.param tnarrow={trc + tseq + 6*taunarrow} lnarrow={5/fnarrow}
.param tstop={tnarrow + lnarrow}
.csparam fwide={fwide} fnarrow={fnarrow} twide={twide} lwide={lwide} trc={trc}
.csparam tnarrow={tnarrow} lnarrow={lnarrow} tstop={tstop}

* Burst clock: one burst for the wake, one for the range change
vclka clksrc clkmid pulse(0 {vddl} 0.2u 1n 1n 49n 100n 42)
vclkb clkmid 0 pulse(0 {vddl} {trc-0.1u} 1n 1n 49n 100n 42)
* Breakpoints 3 ns ahead of each clock edge keep the step short into the edge.
* Without them ngspice stopped with "timestep too small" at clock edges.
vticka ticka 0 pulse(0 1 {0.2u-3n} 1n 1n 1n 50n 84)
rticka ticka 0 1meg
vtickb tickb 0 pulse(0 1 {trc-0.1u-3n} 1n 1n 1n 50n 84)
rtickb tickb 0 1meg
vrst rstsrc 0 pwl(0 0 0.1u 0 0.101u {vddl})
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vddl})
vrange rangesrc 0 pwl(0 0 {trc} 0 {trc+1n} {vddl})

* Tones of 0.125 V differential each at f0/10 and 10 f0 of the range in use.
* Every tone is at phase zero at trc, so the switch-over is continuous.
bip ipsrc 0 v = 1.0 + 0.0625*(time < {trc} ? sin(2*pi*{fwide/10}*(time - {trc})) + sin(2*pi*{10*fwide}*(time - {trc}))
+ : sin(2*pi*{fnarrow/10}*(time - {trc})) + sin(2*pi*{10*fnarrow}*(time - {trc})))
bin insrc 0 v = 2.0 - v(ipsrc)

.control
set num_threads=1
tran 0.1u $&tstop 0 0.5u uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < tstop*0.9999
  echo "transient stopped early at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)
let wlow = 2*pi*fwide/10
let whigh = 2*pi*10*fwide
let nlow = 2*pi*fnarrow/10
let nhigh = 2*pi*10*fnarrow
let twideend = twide + lwide
let tnarrowend = tnarrow + lnarrow

* Wide range: project the output on each tone over one whole period of f0/10
let cw1 = vd*cos(wlow*time)
let sw1 = vd*sin(wlow*time)
let cw2 = vd*cos(whigh*time)
let sw2 = vd*sin(whigh*time)
meas tran iaw1 integ cw1 from=$&twide to=$&twideend
meas tran ibw1 integ sw1 from=$&twide to=$&twideend
meas tran iaw2 integ cw2 from=$&twide to=$&twideend
meas tran ibw2 integ sw2 from=$&twide to=$&twideend
let awp = sqrt(iaw1^2 + ibw1^2)*2/lwide
let aws = sqrt(iaw2^2 + ibw2^2)*2/lwide

* Narrow range: the window is half a period of f0/10, so the offset and that tone
* are fitted together by least squares (normal equations of 1, cos, sin, solved by Cramer's rule).
* The window holds whole periods of 10 f0, which is then projected from what the fit leaves.
let one = vd*0 + 1
let c1 = cos(nlow*time)
let s1 = sin(nlow*time)
let c1c1 = c1*c1
let s1s1 = s1*s1
let c1s1 = c1*s1
let vc1 = vd*c1
let vs1 = vd*s1
meas tran gwin integ one from=$&tnarrow to=$&tnarrowend
meas tran gc integ c1 from=$&tnarrow to=$&tnarrowend
meas tran gs integ s1 from=$&tnarrow to=$&tnarrowend
meas tran gcc integ c1c1 from=$&tnarrow to=$&tnarrowend
meas tran gss integ s1s1 from=$&tnarrow to=$&tnarrowend
meas tran gcs integ c1s1 from=$&tnarrow to=$&tnarrowend
meas tran rv integ vd from=$&tnarrow to=$&tnarrowend
meas tran rc integ vc1 from=$&tnarrow to=$&tnarrowend
meas tran rs integ vs1 from=$&tnarrow to=$&tnarrowend
let det = gwin*(gcc*gss - gcs*gcs) - gc*(gc*gss - gcs*gs) + gs*(gc*gcs - gcc*gs)
let dcn = (rv*(gcc*gss - gcs*gcs) - gc*(rc*gss - gcs*rs) + gs*(rc*gcs - gcc*rs))/det
let an1 = (gwin*(rc*gss - gcs*rs) - rv*(gc*gss - gcs*gs) + gs*(gc*rs - rc*gs))/det
let bn1 = (gwin*(gcc*rs - rc*gcs) - gc*(gc*rs - rc*gs) + rv*(gc*gcs - gcc*gs))/det
let anp = sqrt(an1^2 + bn1^2)
let resid = vd - dcn - an1*c1 - bn1*s1
let cn2 = resid*cos(nhigh*time)
let sn2 = resid*sin(nhigh*time)
meas tran ian2 integ cn2 from=$&tnarrow to=$&tnarrowend
meas tran ibn2 integ sn2 from=$&tnarrow to=$&tnarrowend
let ans = sqrt(ian2^2 + ibn2^2)*2/lnarrow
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
let fit = dcn + an1*cos(nlow*tr) + bn1*sin(nlow*tr) + (ian2*cos(nhigh*tr) + ibn2*sin(nhigh*tr))*2/lnarrow
let rcerr = 1000*abs(vready - fit)
let rcready = 1e6*(tready2 - trc)
echo "range_change_error_mv = $&rcerr"
echo "range_change_ready_us = $&rcready"

* Differential DC output in the narrow window, which starts 6 decay times after ready
let rcoffset = 1000*abs(dcn)
let rcafter = 1e6*(tnarrow - trc)
echo "range_change_offset_mv = $&rcoffset"
echo "range_change_offset_after_us = $&rcafter"
.endc
.end
