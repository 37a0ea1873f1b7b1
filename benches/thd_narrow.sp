* Matkap distortion, narrow range, 1.0 Vpp differential at f0/5
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica
.param rngv=1 pdv=1 holdv=0 azv=1 ftone=1e3
vip ipsrc 0 sin(1.0 0.25 {ftone})
vin insrc 0 sin(1.0 -0.25 {ftone})

.control
set num_threads=1

save outp outn
optran 0 0 0 50n 40u 0
tran 1u 2.3m 0 1u

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 2.299m
  echo "transient stopped early at $&tlast s"
  quit 1
end

* Project on the first five harmonics over two whole periods
let vd = v(outp) - v(outn)
let ftone = 1e3
let tfrom = 300u
let tto = 2.3m
source benches/fixtures/thd.ctl
echo "thd_dbc = $&thd"

* Write the output for the datasheet's spectrum
wrdata thd_wave.txt vd

* Check that the operating point had settled, with the tone off
alter @vip[sin] = [ 1.0 0 1e3 ]
alter @vin[sin] = [ 1.0 0 1e3 ]
set worstdrift = 0
source benches/fixtures/drift.ctl
echo "op_drift_mv = $worstdrift"
.endc
.end
