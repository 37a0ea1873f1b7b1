* Level shifter, delay and static current
.param vddlon=1

* Supplies and the 1.2 V input through 1 kOhm with 1 ns edges
vdd vdd 0 {vdd}
vddl vddl 0 {vddl*vddlon}
vss vss 0 0
vin insrc 0 pulse(0 {vddl*vddlon} 0.2u 1n 1n 0.4u 1u)
rin insrc in 1k
xls vdd vddl vss in out outb lshift

* Gate load of the hold line, four multipliers and the resistor copies, as MIM
xcout out vss cap_cmim w=12u l=12u m=1
xcoutb outb vss cap_cmim w=12u l=12u m=1

.control
set num_threads=1
tran 0.5n 1.2u 0 0.5n

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 1.1999u
  echo "transient stopped early at $&tlast s"
  quit 1
end
set onplot = $curplot

* Repeat with vddl absent, where the shifter must hold its output low
alterparam vddlon=0
reset
tran 0.5n 1.2u 0 0.5n
set offplot = $curplot

* Read the delays and the static currents of both runs
source benches/fixtures/lshift.ctl
echo "lshift_rise_ns = $drise"
echo "lshift_fall_ns = $dfall"
echo "lshift_delay_ns = $dworst"
echo "lshift_static_high_na = $ihna"
echo "lshift_static_low_na = $ilna"
echo "lshift_novddl_out_v = $outmax"
echo "lshift_novddl_na = $ioffna"
.endc
.end
