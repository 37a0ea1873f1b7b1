* Bias reader on branch currents and a bias_ok of known values

* Six branch currents into 0 V sense sources, 10 nA from vdd and bias_ok rising at ton, 0.8 us after
* pd_n at 0.2 us. Powered down (pdv=0), bias_ok holds 20 mV.
.param ifirst=9u ilast=11u pdv=1 ton=1u
vdd vdd 0 3.3
vddl vddl 0 1.2
ivdd vdd 0 10n
ebiasok bias_ok 0 ok 0 1
vok ok 0 pwl(0 {0.02*(1-pdv)} {ton} {0.02*(1-pdv)} {ton+1n} {1.2*pdv+0.02*(1-pdv)})
io1 0 a1 {ifirst}
vso1 a1 0 0
io2 0 a2 10u
vso2 a2 0 0
im1 0 b1 5u
vsm1 b1 0 0
im2 0 b2 5.2u
vsm2 b2 0 0
im3 0 b3 4.9u
vsm3 b3 0 0
im4 0 b4 {ilast}
vsm4 b4 0 0

.control
set num_threads=1

* Run with the branch currents of -D first=I last=I and bias_ok of -D ton=T, then powered down, as the bias bench does
alterparam ifirst=$first
alterparam ilast=$last
alterparam ton=$ton
reset
tran 2n 3u 0 10n
set onplot = $curplot
alterparam pdv=0
reset
tran 2n 1u 0 10n
set offplot = $curplot
source benches/fixtures/bias.ctl
echo "result branch_min_ua = $bmin"
echo "result branch_max_ua = $bmax"
echo "result ok_us = $okus"
echo "result pd_na = $ipdna"
echo "result ok_pd_v = $okpd"
.endc
.end
