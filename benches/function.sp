* Matkap main function with the sequencer acting
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/spice/matkap.spice
.include $ROOT/benches/fixtures/top.sp

* The reference current rises with the supplies: with it there from the start, the run stopped
* at slow with "timestep too small" 25 ns into the supply ramp at iref
.param vddlon=1 iref=10u irefrise=1

* Cutoffs, biquad RQ and Ceq of each range, and the 10 MHz clock period
.param fwide=50k fnarrow=5k rq=240k ceqwide=10p ceqnarrow=100p tclk=100n

* Decay time 2 RQ Ceq of each range, and en to ready (2 synchronizer, 30 hold and 5 settle cycles, one spare)
.param tauwide={2*rq*ceqwide} taunarrow={2*rq*ceqnarrow}
.param ten=0.3u tseq={38*tclk}

* Windows start 6 decay times after ready, where the transient is below 0.25 % of its start.
* The wide window holds a fifth of a period of fwide/10, over which the offset and both tones are
* fitted together, and the range changes at its end. The 10 f0 tone keeps the step near 130 ns there,
* so a whole period of fwide/10 cost 160 us more of such steps.
* The narrow window holds half a period of fnarrow/10. A shorter one moved the offset by 0.4 mV or more.
.param twide={ten + tseq + 6*tauwide} lwide={2/fwide}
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
* Limit the step to 1 us, which the narrow stretches take. The clock bursts and the wide range set
* far shorter steps of their own. Against 0.5 us steps and a wide window of a whole period, the
* figures at typical moved by at most 0.02 dB (pass), 0.15 dB (stop) and 0.1 mV (range change).
* The print step is 50 ns. With 0.1 us, the run at typical stopped with "timestep too small" at iref,
* on a clock edge of the range change's burst.
save outp outn ready
tran 0.05u $&tstop 0 1u uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < tstop*0.9999
  echo "transient stopped early at $&tlast s"
  quit 1
end

* Read the tones against their 0.125 V input, and the range change
let vd = v(outp) - v(outn)
let tone = 0.125
source benches/fixtures/tones.ctl

* Print each range and the worse of the two
echo "pass_wide_db = $&passwide"
echo "pass_narrow_db = $&passnarrow"
echo "stop_wide_db = $&stopwide"
echo "stop_narrow_db = $&stopnarrow"
echo "pass_db = $&passdb"
echo "stop_db = $&stopdb"

* Print the range change
echo "range_change_error_mv = $&rcerr"
echo "range_change_ready_us = $&rcready"
echo "range_change_offset_mv = $&rcoffset"
echo "range_change_offset_after_us = $&rcafter"
.endc
.end
