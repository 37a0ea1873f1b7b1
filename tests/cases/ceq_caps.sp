* Capacitance reader on known capacitor pairs

* 12 pF from p to n in the wide range and 120 pF in the narrow one, each with 1 MOhm across it
* whose in-phase current must not count in Ceq and gives a loss angle of 14.86 degrees in both,
* and 4 pF at the reference
.param rngv=0 sign=1
vp p 0 dc 1.0 ac 1
vn n 0 dc 1.0
cmult p n {12p + rngv*108p}
rmult p n 1meg
vcref cref 0 dc 1.0 ac {sign}
cref cref 0 4p

.control
set num_threads=1

* Measure each range at its own cutoff, as the multiplier bench does, with the reference driven by -D sign=1 or -1
alterparam rngv=0
alterparam sign=$sign
reset
ac lin 1 50e3 50e3
set wideplot = $curplot
alterparam rngv=1
reset
ac lin 1 5e3 5e3
set narrowplot = $curplot
source benches/fixtures/ceq.ctl
echo "result c_pf = $&c_pf"
echo "result ceq_wide_pf = $&ceq_wide_pf"
echo "result ceq_narrow_pf = $&ceq_narrow_pf"
echo "result factor_wide = $&factor_wide"
echo "result factor_narrow = $&factor_narrow"
echo "result ceq_ratio = $&ceq_ratio"
echo "result loss_wide_deg = $&loss_wide_deg"
echo "result loss_narrow_deg = $&loss_narrow_deg"
.endc
.end
