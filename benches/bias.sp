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
set onplot = $curplot

* Power down again and read what is left
alterparam pdv=0
reset
tran 2n 1u 0 10n uic
set offplot = $curplot

* Read the branch currents, the time to bias_ok and the powered-down state
source benches/fixtures/bias.ctl
echo "bias_branch_min_ua = $bmin"
echo "bias_branch_max_ua = $bmax"
echo "bias_ok_us = $okus"
echo "bias_pd_na = $ipdna"
echo "bias_ok_pd_v = $okpd"
.endc
.end
