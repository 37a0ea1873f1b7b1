* Matkap output noise, wide range, from .noise
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 dc 1.0 ac 1
vin insrc 0 1.0

* Lone rppd of the filter's size, to check that poly resistors make noise
vrdummy rtop 0 dc 0 ac 1
xrlone rtop rnode vss rppd w=0.5u l=622u m=1 b=0
rbig rnode 0 1e12
vrdc rdc 0 1
xrdc rdc 0 vss rppd w=0.5u l=622u m=1 b=0

.control
set num_threads=1
optran 0 0 0 50n 40u 0

* Compare the lone resistor with 4kTR at 10 kHz
op
let rlone = 1/abs(i(vrdc))
set rl = $&rlone
noise v(rnode) vrdummy lin 1 10e3 10e3 1
setplot noise1
let vn = onoise_spectrum
let expected = sqrt(4*1.380649e-23*(273.15+$temp)*$rl)
let rppdratio = vn/expected
echo "rppd_noise_ratio = $&rppdratio"

* Integrate the filter's output noise density to 100 kHz
noise v(outp,outn) vip dec 20 10 100e3 1

* Write every generator's integrated noise for the ranking of contributors
print all > noise_integrated.txt
setplot noise2
let npts = length(frequency)
let dens2 = onoise_spectrum*onoise_spectrum
let upper = dens2[1,npts-1]
let lower = dens2[0,npts-2]
let fup = frequency[1,npts-1]
let flow = frequency[0,npts-2]
let area = mean((upper + lower)/2*(fup - flow))*(npts - 1)
let outuv = 1e6*sqrt(area)
echo "out_uvrms = $&outuv"

* Check that the operating point had settled
set worstdrift = 0
source benches/fixtures/drift.ctl
echo "op_drift_mv = $worstdrift"
.endc
.end
