* Power-down reader on supply currents of known average

* Loads on vdd: a steady current, 10 ns pulses at the 10 MHz clock (a tenth of their height on
* average) and a tail from en falling at 4.5 us to 6.4 us, which ends before the window. Load on
* vddl: a steady current.
.param steady=0.5u pulse=2u tail=1u low=1.5u
vdd vdd 0 3.3
vddl vddl 0 1.2
isteady vdd 0 {steady}
ipulse vdd 0 pulse(0 {pulse} 0.1u 1n 1n 9n 100n)
itail vdd 0 pwl(0 0 4.5u 0 {4.5u+1n} {tail} 6.4u {tail} {6.4u+1n} 0)
ilow vddl 0 {low}

.control
set num_threads=1

* Run with vddl present, then with the currents of -D off=I on vdd alone, as the bench does
tran 0.1u $stop 0 0.1u
set onplot = $curplot
alterparam steady=$off
alterparam pulse=0
alterparam tail=0
alterparam low=0
reset
tran 0.1u $stop 0 0.1u
set offplot = $curplot
set tstart = 6.5u
set twindow = $window
set tclk = 100n
source benches/fixtures/powerdown.ctl
echo "result pd_vddl_part_ua = $pdlow"
echo "result pd_vdd_part_ua = $pdhigh"
echo "result pd_vddl_ua = $pdvddl"
echo "result pd_novddl_ua = $pdnovddl"
echo "result pd_ua = $pdua"
.endc
.end
