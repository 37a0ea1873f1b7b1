* Level shifter reader on edges and currents of known timing

* Input of 1.2 V high from 0.2 us to 0.6 us with 1 ns edges, as in the bench, and an output of 3.3 V
* that follows it by rise and fall ns
.param rise=3 fall=5 vddlon=1
vdd vdd 0 3.3
vddl vddl 0 {1.2*vddlon}
vin in 0 pwl(0 0 0.2u 0 {0.2u+1n} {1.2*vddlon} 0.6u {1.2*vddlon} {0.6u+1n} 0)
vout out 0 pwl(0 0 {0.2u+rise*1n} 0 {0.2u+rise*1n+1n} {3.3*vddlon+0.05*(1-vddlon)}
+ {0.6u+fall*1n} {3.3*vddlon+0.05*(1-vddlon)} {0.6u+fall*1n+1n} 0)

* Supply loads of 20 nA and 5 nA while the output is high, 10 nA and 3 nA while it is low,
* and 7 nA on vdd with vddl absent
ivdd vdd 0 pwl(0 {20n*vddlon+7n*(1-vddlon)} 0.6u {20n*vddlon+7n*(1-vddlon)} {0.6u+1n} {10n*vddlon+7n*(1-vddlon)})
ivddl vddl 0 pwl(0 5n 0.6u 5n {0.6u+1n} 3n)

.control
set num_threads=1

* Run with the delays of -D rise=NS fall=NS, then with vddl absent, as the bench does
alterparam rise=$rise
alterparam fall=$fall
reset
tran 0.5n 1.2u 0 0.5n
set onplot = $curplot
alterparam vddlon=0
reset
tran 0.5n 1.2u 0 0.5n
set offplot = $curplot
source benches/fixtures/lshift.ctl
echo "result rise_ns = $drise"
echo "result fall_ns = $dfall"
echo "result delay_ns = $dworst"
echo "result static_high_na = $ihna"
echo "result static_low_na = $ilna"
echo "result novddl_out_v = $outmax"
echo "result novddl_na = $ioffna"
.endc
.end
