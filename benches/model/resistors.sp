* Biquad resistors at the corner

* One of each rppd size of the biquad, at 1 V
vr r 0 1
xr r 0 0 rppd w=0.5u l=622u m=1 b=0
vq q 0 1
xq q 0 0 rppd w=0.5u l=467u m=1 b=0
vhr hr 0 1
xhr hr 0 0 rppd w=0.5u l=207.33u m=1 b=0
vhq hq 0 1
xhq hq 0 0 rppd w=0.5u l=155.67u m=1 b=0

.control
op
let r_kohm = -1e-3/i(vr)
let rq_kohm = -1e-3/i(vq)
let rhold_kohm = -1e-3/i(vhr)
let rqhold_kohm = -1e-3/i(vhq)
echo "r_kohm = $&r_kohm"
echo "rq_kohm = $&rq_kohm"
echo "rhold_kohm = $&rhold_kohm"
echo "rqhold_kohm = $&rqhold_kohm"
.endc
.end
