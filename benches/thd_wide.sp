* Matkap distortion, wide range, 1.0 Vpp differential at f0/5
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

.param rngv=0 pdv=1 holdv=0 ftone=10e3
vip ipsrc 0 sin(1.0 0.25 {ftone})
vin insrc 0 sin(1.0 -0.25 {ftone})

.control
set num_threads=1

* Save the drain and saturation voltages of the multiplier devices that must stay saturated
set pdevs = ( xmb3 xmd1 xmt1 xmt2 xma1 xma2 xma3 xma4 xma9 xma10 xma11 xma12 xmf1 xmf4 xmf5 xmr1 xmr3 xmw1 xmw4 xmw5 )
set ndevs = ( xmb1 xmb5 xmd6 xma5 xma6 xma7 xma8 xmf2 xmf3 xmr2 xmw2 xmw3 )
set mults = ( xi1.xmp xi2.xmp )
save outp outn
foreach mult $mults
  foreach dev $pdevs
    save @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_pmos[vds] @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_pmos[vdss]
  end
  foreach dev $ndevs
    save @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_nmos[vds] @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_nmos[vdss]
  end
end
optran 0 0 0 50n 200u 0
tran 0.1u 300u 0 0.1u

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 299.9u
  echo "transient stopped early at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)

* Project on the first five harmonics over two whole periods
let h2sum = 0
let k = 1
while k <= 5
  let fk = k*10e3
  let ck = vd*cos(2*pi*fk*time)
  let sk = vd*sin(2*pi*fk*time)
  meas tran ak integ ck from=100u to=300u
  meas tran bk integ sk from=100u to=300u
  if k = 1
    let fund = ak^2 + bk^2
  else
    let h2sum = h2sum + ak^2 + bk^2
  end
  let k = k + 1
end
let thd = 10*log10(h2sum/fund)
echo "thd_dbc = $&thd"

* Find the worst VDS - VDSsat over the run, from rest to the peaks of the tone
let headroom = 10
set worstmult = none
set worstdev = none
foreach mult $mults
  foreach dev $pdevs
    let margin = abs(@n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_pmos[vdss])
    meas tran mmin min margin
    if mmin < headroom
      let headroom = mmin
      set worstmult = $mult
      set worstdev = $dev
    end
  end
  foreach dev $ndevs
    let margin = abs(@n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_nmos[vdss])
    meas tran mmin min margin
    if mmin < headroom
      let headroom = mmin
      set worstmult = $mult
      set worstdev = $dev
    end
  end
end
echo "worst multiplier device: $worstdev in $worstmult"
echo "headroom_v = $&headroom"
.endc
.end
