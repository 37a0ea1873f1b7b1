* Matkap active supply current
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 1.0
vin insrc 0 1.0

.control
set num_threads=1
optran 0 0 0 200n 40u 0
tran 0.1u 20u

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 19.99u
  echo "transient stopped early at $&tlast s"
  quit 1
end
let isup = -(i(vdd) + i(vddl))
meas tran iavg avg isup from=10u to=20u
let activema = 1000*iavg
echo "active_ma = $&activema"

* Check that the operating point had settled
set worstdrift = 0
source benches/fixtures/drift.ctl
echo "op_drift_mv = $worstdrift"
.endc
.end
