* Ready-low reader on a ready that rises at a known time

.param tedge=10u
vready ready 0 pwl(0 0 {tedge} 0 {tedge+1n} 1.2)
rready ready 0 1meg

.control
set num_threads=1
alterparam tedge=$tedge
reset
tran 0.1u 6u 0 0.1u
let tenable = 0.3u
source benches/fixtures/ready_low.ctl
echo "result ready_high = $&readyhigh"
.endc
.end
