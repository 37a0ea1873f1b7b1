* Ready and settling readers on outputs of known deviation

* Differential output: a 50 mV spike before ready, then level at ready (10 us), dip at 20 us
* and final from 30 us on. Common mode: 100 mV before ready, 20 mV at ready, settled at 25 us.
.param level=4m dip=-1m final=1m tedge=10u
vdiff d 0 pwl(0 0 5u 0 {5u+1n} 50m 6u 50m {6u+1n} {level} 10u {level} 20u {dip} 30u {final} 40u {final})
vcommon c 0 pwl(0 0 5u 0 {5u+1n} 100m 6u 100m {6u+1n} 20m 10u 20m 25u 0 40u 0)

* Outputs on a common mode of 1 V
ep outp 0 poly(2) c 0 d 0 1 1 0.5
en outn 0 poly(2) c 0 d 0 1 1 -0.5

* Ready rises at tedge, en in the middle of its edge at 0.3005 us
vready ready 0 pwl(0 0 {tedge} 0 {tedge+1n} 1.2)

.control
set num_threads=1
alterparam level=$level
alterparam dip=$dip
alterparam final=$final
alterparam tedge=$tedge
reset
tran 0.1u 40u 0 0.1u
let tenable = 0.3005u

* Take ready from the run, as the wake benches do, or from -D tready=T, as the clock-free benches do
if $?tready
  let tready = $tready
else
  source benches/fixtures/ready.ctl
  echo "result ready_us = $&readyus"
end
source benches/fixtures/settle.ctl
echo "result diff_mv = $&diffmv"
echo "result cm_mv = $&cmmv"
echo "result offset_mv = $&offsetmv"
.endc
.end
