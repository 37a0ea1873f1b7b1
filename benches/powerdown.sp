* Matkap powered-down supply current, clock running
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/spice/matkap.spice
.include $ROOT/benches/fixtures/top.sp

.param vddlon=1 iref=10u irefrise=0

* The clock keeps running through power-down, so the clock gate is exercised
* With vddl absent the clock and its breakpoints start after the run. The clock is flat at 0 V
* there, so its breakpoints would only cost time steps.
.param tclkon={0.1u + 1m*(1 - vddlon)}
vclk clksrc 0 pulse(0 {vddl*vddlon} {tclkon} 1n 1n 49n 100n)
* Breakpoints 3 ns ahead of each clock edge keep the step short into the edge.
* Without them ngspice stopped with "timestep too small" at clock edges.
vtick tick 0 pulse(0 1 {tclkon-3n} 1n 1n 1n 50n)
rtick tick 0 1meg
vrst rstsrc 0 pwl(0 0 0.1u 0 0.101u {vddl*vddlon})
ven ensrc 0 pwl(0 0 0.3u 0 0.301u {vddl*vddlon} 4.5u {vddl*vddlon} 4.501u 0)
vrange rangesrc 0 0
vip ipsrc 0 1.0
vin insrc 0 1.0

.control
set num_threads=1

* Wake, lower en, and read 2 us to 4 us after en falls, 20 whole clock cycles
tran 0.1u 8.5u 0 0.5u uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 8.49u
  echo "transient stopped early at $&tlast s"
  quit 1
end
set onplot = $curplot

* Repeat with vddl absent
alterparam vddlon=0
reset
tran 0.1u 8.5u 0 0.5u uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 8.49u
  echo "transient stopped early at $&tlast s"
  quit 1
end
set offplot = $curplot

* Read both runs over the same window
set tclk = 100n
set twindow = 2u
set tstart = 6.5u
source benches/fixtures/powerdown.ctl
echo "pd_vddl_part_ua = $pdlow"
echo "pd_vdd_part_ua = $pdhigh"
echo "pd_vddl_ua = $pdvddl"
echo "pd_novddl_ua = $pdnovddl"
echo "pd_ua = $pdua"
.endc
.end
