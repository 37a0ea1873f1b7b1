* Readers on a run without the nodes and sources that they read

vquiet quiet 0 pwl(0 0 10u 1.2)
rquiet quiet 0 1meg

.control
set num_threads=1
tran 0.1u 40u 0 0.1u

* Inputs of the ready, settling, power-down and capacitance readers
let tenable = 0.3005u
let tready = 10u
set onplot = $curplot
set offplot = $curplot
set tsteady = 14u
set ttail = 6u
set twindow = 2u
set tclk = 100n
set wideplot = $curplot
set narrowplot = $curplot

* Run the reader named by -D reader=NAME
source benches/fixtures/{$reader}.ctl
echo "result readyus = $&readyus"
echo "result diff_mv = $&diffmv"
echo "result ready_high = $&readyhigh"
echo "result pd_ua = $pdua"
echo "result ceq_ratio = $&ceq_ratio"
.endc
.end
