* Matkap frequency response
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 dc 1.0 ac 0.5
vin insrc 0 dc 1.0 ac -0.5

.control
set num_threads=1

set worstdrift = 0
save outp outn

* Sweep both ranges on the same mismatch sample
foreach range 0 1
  alterparam rngv=$range
  reset

  * Settle the operating point by a pseudo-transient, because Newton alone does not converge in the narrow range
  optran 0 0 0 50n 40u 0
  ac dec 100 50 5e6

  * Read the cutoff and Q, with the passband at f0/100
  if $range = 0
    let f0 = 50e3
  else
    let f0 = 5e3
  end
  let flow = f0/100
  let vout = v(outp) - v(outn)
  source benches/fixtures/cutoff.ctl
  if $range = 0
    set cutwide = $&f3
    set qwide = $&q
  else
    set cutnarrow = $&f3
    set qnarrow = $&q
  end

  * Check that the operating point had settled
  source benches/fixtures/drift.ctl
end

let ratio = $cutnarrow/$cutwide
echo "cutoff_wide_hz = $cutwide"
echo "cutoff_narrow_hz = $cutnarrow"
echo "ratio = $&ratio"
echo "q_wide = $qwide"
echo "q_narrow = $qnarrow"
echo "op_drift_mv = $worstdrift"
.endc
.end
