* Bias block, branch currents, bias_ok and power-down
.param pdv=1

* Supplies, reference current with a real output resistance, and the level-shifted pd_n
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
iref iref 0 10u
riref iref 0 10meg
ciref iref 0 1p
vpdn pdnsrc 0 pwl(0 0 0.2u 0 0.201u {vdd*pdv})
rpdn pdnsrc pdn 1k
vpd pdsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u {vdd*(1-pdv)})
rpd pdsrc pd 1k
xb vdd vss vddl iref pdn pd ota1 ota2 m1 m2 m3 m4 bias_ok bias

* Each branch into the input diode of the block that it feeds, through a 0 V sense source
vso1 ota1 d1 0
xd1 d1 d1 vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
vso2 ota2 d2 0
xd2 d2 d2 vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
vsm1 m1 e1 0
xe1 e1 e1 vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
vsm2 m2 e2 0
xe2 e2 e2 vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
vsm3 m3 e3 0
xe3 e3 e3 vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
vsm4 m4 e4 0
xe4 e4 e4 vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1

.control
set num_threads=1
tran 2n 3u 0 10n uic

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 2.999u
  echo "transient stopped early at $&tlast s"
  quit 1
end

* Print each branch current once settled, and the spread over the six
meas tran io1 avg i(vso1) from=2.5u to=3u
meas tran io2 avg i(vso2) from=2.5u to=3u
meas tran im1 avg i(vsm1) from=2.5u to=3u
meas tran im2 avg i(vsm2) from=2.5u to=3u
meas tran im3 avg i(vsm3) from=2.5u to=3u
meas tran im4 avg i(vsm4) from=2.5u to=3u
let branches = 1e6*vector(6)
let branches[0] = 1e6*io1
let branches[1] = 1e6*io2
let branches[2] = 1e6*im1
let branches[3] = 1e6*im2
let branches[4] = 1e6*im3
let branches[5] = 1e6*im4
let bmin = minimum(branches)
let bmax = maximum(branches)
echo "bias_branch_min_ua = $&bmin"
echo "bias_branch_max_ua = $&bmax"

* Time from pd_n to bias_ok high
let okmid = vddl/2
meas tran tok when v(bias_ok)=okmid rise=1 td=0.2u
let okus = 1e6*(tok - 0.2u)
echo "bias_ok_us = $&okus"

* Power down again and read what is left
alterparam pdv=0
reset
tran 2n 1u 0 10n uic
meas tran ipd avg i(vdd) from=0.8u to=1u
meas tran okpd max v(bias_ok) from=0.5u to=1u
let ipdna = 1e9*abs(ipd)
echo "bias_pd_na = $&ipdna"
echo "bias_ok_pd_v = $&okpd"
.endc
.end
