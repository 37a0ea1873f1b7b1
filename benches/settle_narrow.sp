* Matkap clock-free wake, narrow range
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

* Integrate by gear with tight tolerances
* The settled output rests on the voltage that each memory holds on its gate, and with reltol=1e-4
* and trtol=7 it read up to 1.2 mV low. Gear is used against the "timestep too small" stops of SG13G2's MOS.
.options method=gear reltol=1e-5 trtol=1

* Biquad RQ and Ceq of the range, and the 10 MHz clock period
.param rq=240k ceq=100p tclk=100n

* Drive the controls at the sequencer's counts
* pd_n, hold and az rise together once the supplies are up. az falls after 30 cycles,
* hold one cycle later, and ready would rise 5 cycles after hold.
.param rngv=1 pdv=1 holdv=0 azv=0 wake=1 twake=0.5u
.param taz={twake + 30*tclk} thold={taz + tclk} tready={thold + 5*tclk}

* Stop 5 decay times 2 RQ Ceq after ready, where the deviation at ready has fallen below 0.7 %
.param tau={2*rq*ceq} tstop={tready + 5*tau} tmax={tau/10} tbias={thold - 22*tclk}
.csparam tready={tready} tstop={tstop} tmax={tmax} tbias={tbias} thold={thold}

* Zero differential input at common mode
vip ipsrc 0 1.0
vin insrc 0 1.0

.control
set num_threads=1
save outp outn bias_ok vddl
tran 0.1u $&tstop 0 $&tmax uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < tstop*0.9999
  echo "transient stopped early at $&tlast s"
  quit 1
end

* Check bias_ok over the 20 cycles and 2 synchronizer stages before hold falls
* The sequencer would have held longer otherwise, so the run does not stand for it.
let biasmargin = v(bias_ok) - 0.5*v(vddl)
meas tran biasmin min biasmargin from=$&tbias to=$&thold
if biasmin < 0
  echo "bias_ok was not high before hold fell"
  quit 1
end

* Measure from ready against the settled value
source benches/fixtures/settle.ctl
echo "diff_mv = $&diffmv"
echo "cm_mv = $&cmmv"
echo "offset_mv = $&offsetmv"
.endc
.end
