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
optran 0 0 0 200n 40u 0
tran 1u 2.3m 0 1u

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 2.299m
  echo "transient stopped early at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)

* Project on the first five harmonics over two whole periods
let h2sum = 0
let k = 1
while k <= 5
  let fk = k*1e3
  let ck = vd*cos(2*pi*fk*time)
  let sk = vd*sin(2*pi*fk*time)
  meas tran ak integ ck from=300u to=2.3m
  meas tran bk integ sk from=300u to=2.3m
  if k = 1
    let fund = ak^2 + bk^2
  else
    let h2sum = h2sum + ak^2 + bk^2
  end
  let k = k + 1
end
let thd = 10*log10(h2sum/fund)
echo "thd_dbc = $&thd"

* Check that the operating point had settled, with the tone off
alter @vip[sin] = [ 1.0 0 1e3 ]
alter @vin[sin] = [ 1.0 0 1e3 ]
source benches/fixtures/drift.ctl
echo "op_drift_mv = $driftmv"
.endc
.end
