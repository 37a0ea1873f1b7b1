* Matkap wake-up, wide range
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/spice/matkap.spice
.include $ROOT/benches/fixtures/top.sp

.param vddlon=1 iref=10u irefrise=0

* Burst clock of 42 cycles from just before en, stopped soon after ready
vclk clksrc 0 pulse(0 {vddl} 0.2u 1n 1n 49n 100n 42)
* Breakpoints 3 ns ahead of each clock edge keep the step short into the edge.
* Without them ngspice stopped with "timestep too small" at clock edges.
vtick tick 0 pulse(0 1 {0.2u-3n} 1n 1n 1n 50n 84)
rtick tick 0 1meg
vrst rstsrc 0 pwl(0 0 0.1u 0 0.101u {vddl})
ven ensrc 0 pwl(0 0 0.3u 0 0.301u {vddl})
vrange rangesrc 0 {0*vddl}

* Zero differential input at common mode
vip ipsrc 0 1.0
vin insrc 0 1.0

.control
set num_threads=1
tran 0.1u 100u 0 0.5u uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 99.9u
  echo "transient stopped early at $&tlast s"
  quit 1
end

* Write the outputs and ready for the datasheet's plot
wrdata wake.txt v(outp) v(outn) v(ready)

* Time ready from the middle of en's edge
let tenable = 0.3005u
source benches/fixtures/ready.ctl
echo "ready_us = $&readyus"

* Deviation from the settled value from ready onward
source benches/fixtures/settle.ctl
echo "diff_mv = $&diffmv"
echo "cm_mv = $&cmmv"
.endc
.end
