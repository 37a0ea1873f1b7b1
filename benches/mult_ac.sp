* Multiplier capacitance in both ranges

.param rngv=0

* Feed the supplies, and the bias current into the multiplier's diode
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 10u

* Hold the summing nodes at the common mode and drive p
vn n 0 dc 1.0
vns ns 0 dc 1.0
vref ref 0 dc 1.0
vp p 0 dc 1.0 ac 1

* Hold the controls in the run state, except that az is high. The memory gate has no DC solution
* while it floats, so for the operating point and .ac it is held at vmn through k (az and holdb high).
* r is joined to n as in the run state.
vhold hold 0 0
vholdb holdb 0 {vdd}
vaz az 0 {vdd}
vazb azb 0 0
vrng rng 0 {vdd*rngv}
vrngb rngb 0 {vdd*(1-rngv)}
vpd pd 0 0
vpdn pdn 0 {vdd}

xdut vdd vss p n ns ref ib rng rngb hold holdb az azb pd pdn mult

* Take the reference C from four MIM units of the multiplier's size, at the same bias
vcref cref 0 dc 1.0 ac 1
xcref1 cref 0 cap_cmim w=28.82e-6 l=28.82e-6 m=1
xcref2 cref 0 cap_cmim w=28.82e-6 l=28.82e-6 m=1
xcref3 cref 0 cap_cmim w=28.82e-6 l=28.82e-6 m=1
xcref4 cref 0 cap_cmim w=28.82e-6 l=28.82e-6 m=1

.control
set num_threads=1

* Settle the operating point by a pseudo-transient, because Newton alone can miss it in the narrow range
optran 0 0 0 200n 200u 0

* Measure each range at its own cutoff
alterparam rngv=0
reset
ac lin 1 50e3 50e3
set wideplot = $curplot

alterparam rngv=1
reset
ac lin 1 5e3 5e3
set narrowplot = $curplot

* Print the figures
source benches/fixtures/ceq.ctl
echo "c_pf = $&c_pf"
echo "ceq_wide_pf = $&ceq_wide_pf"
echo "ceq_narrow_pf = $&ceq_narrow_pf"
echo "factor_wide = $&factor_wide"
echo "factor_narrow = $&factor_narrow"
echo "ceq_ratio = $&ceq_ratio"
echo "loss_wide_deg = $&loss_wide_deg"
echo "loss_narrow_deg = $&loss_narrow_deg"
.endc
.end
