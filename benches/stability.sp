* Matkap loop stability by voltage injection at each OTA output
.include $ROOT/spice/matkap_core.spice

.param rngv=0 holdv=0

* The biquad is wired here with an injection source between each OTA output and its loads
.subckt biquad_probe vdd vss inp inn outp outn vcm ib1 ib2 ibm1 ibm2 ibm3 ibm4 rng rngb hold holdb
xrinp inp s1p vss rppd w=0.5u l=622u m=1 b=0
xrinn inn s1n vss rppd w=0.5u l=622u m=1 b=0
xota1 vdd vss s1p s1n x1p x1n vcm ib1 ota
vj1p x1p v1p dc 0 ac 0
vj1n x1n v1n dc 0 ac 0
xm1p vdd vss v1p s1n s1n s1p ibm1 rng rngb hold holdb mult
xm1n vdd vss v1n s1p s1p s1n ibm2 rng rngb hold holdb mult
xrqp v1n s1p vss rppd w=0.5u l=467u m=1 b=0
xrqn v1p s1n vss rppd w=0.5u l=467u m=1 b=0
xr12p v1p s2p vss rppd w=0.5u l=622u m=1 b=0
xr12n v1n s2n vss rppd w=0.5u l=622u m=1 b=0
xota2 vdd vss s2p s2n x2p x2n vcm ib2 ota
vj2p x2p outp dc 0 ac 0
vj2n x2n outn dc 0 ac 0
xm2p vdd vss outp s2n ns2n ns2p ibm3 rng rngb hold holdb mult
xm2n vdd vss outn s2p ns2p ns2n ibm4 rng rngb hold holdb mult
xr21p outp s1n vss rppd w=0.5u l=622u m=1 b=0
xr21n outn s1p vss rppd w=0.5u l=622u m=1 b=0

* Break of the summing-node loop at every gate that senses s2p or s2n.
* Each follower amplifier is referred to the other summing node, so the loop is broken differentially.
vjs s2n ns2n dc 0 ac 0
vjsp s2p ns2p dc 0 ac 0
.ends biquad_probe

* Supplies, bias currents from the bias cell, static controls
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
vcm vcm 0 1.0
iref iref 0 10u
vpdn pdn 0 {vdd}
vpd pd 0 0
vrng rng 0 {rngv*vdd}
vrngb rngb 0 {(1-rngv)*vdd}
vhold hold 0 {holdv*vdd}
vholdb holdb 0 {(1-holdv)*vdd}
xbias vdd vss vddl iref pdn pd ib1 ib2 ibm1 ibm2 ibm3 ibm4 bias_ok bias
vip ipsrc 0 1.0
vin insrc 0 1.0
rip ipsrc inp 1k
rin insrc inn 1k
xbq vdd vss inp inn outp outn vcm ib1 ib2 ibm1 ibm2 ibm3 ibm4 rng rngb hold holdb biquad_probe
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
optran 0 0 0 50n 200u 0
set worstdm = 180
set worstn = 180
set slowest = 1e3

* Wide, narrow and hold configurations
foreach mode 0 1 2
  if $mode = 0
    alterparam rngv=0
    alterparam holdv=0
  end
  if $mode = 1
    alterparam rngv=1
    alterparam holdv=0
  end
  if $mode = 2
    alterparam rngv=0
    alterparam holdv=1
  end
  reset
  op

  * Differential loop of each integrator
  foreach stage 1 2
    alter @v.xbq.vj1p[acmag] = 0
    alter @v.xbq.vj1n[acmag] = 0
    alter @v.xbq.vj2p[acmag] = 0
    alter @v.xbq.vj2n[acmag] = 0
    if $stage = 1
      alter @v.xbq.vj1p[acmag] = 0.5
      alter @v.xbq.vj1n[acmag] = 0.5
      alter @v.xbq.vj1n[acphase] = 180
    else
      alter @v.xbq.vj2p[acmag] = 0.5
      alter @v.xbq.vj2n[acmag] = 0.5
      alter @v.xbq.vj2n[acphase] = 180
    end
    ac dec 40 1e3 100e6
    if $stage = 1
      let loop = -(v(xbq.x1p) - v(xbq.x1n))/(v(xbq.v1p) - v(xbq.v1n))
    else
      let loop = -(v(xbq.x2p) - v(xbq.x2n))/(v(outp) - v(outn))
    end
    let lmag = db(loop)
    let lph = 180/pi*cph(loop)
    meas ac fc when lmag=0 fall=1
    meas ac phc find lph at=$&fc
    let pm = 180 + phc
    let fcmhz = fc/1e6
    echo "mode $mode stage $stage crossover_mhz = $&fcmhz pm = $&pm"
    if pm < $worstdm
      set worstdm = $&pm
    end
    if fcmhz < $slowest
      set slowest = $&fcmhz
    end
  end

  * Differential summing-node loop of the second integrator's multipliers
  alter @v.xbq.vj2p[acmag] = 0
  alter @v.xbq.vj2n[acmag] = 0
  alter @v.xbq.vjs[acmag] = 0.5
  alter @v.xbq.vjsp[acmag] = 0.5
  alter @v.xbq.vjsp[acphase] = 180
  ac dec 40 1e3 100e6
  let loop = -(v(xbq.s2n) - v(xbq.s2p))/(v(xbq.ns2n) - v(xbq.ns2p))
  let lmag = db(loop)
  let lph = 180/pi*cph(loop)
  meas ac lpeak max lmag

  * The OTA holds n near ground, so the loop gain can stay below 1 everywhere
  if lpeak < 0
    let pm = 180
  else
    meas ac fc when lmag=0 fall=last
    meas ac phc find lph at=$&fc
    let pm = 180 + phc
  end
  echo "mode $mode summing-node loop peak_db = $&lpeak pm = $&pm"
  if pm < $worstn
    set worstn = $&pm
  end
  alter @v.xbq.vjs[acmag] = 0
  alter @v.xbq.vjsp[acmag] = 0
end
echo "ota_dm_pm_deg = $worstdm"
echo "ota_crossover_mhz = $slowest"
echo "mult_n_pm_deg = $worstn"
.endc
.end
