* Matkap multiplier headroom at rest and at 1.0 Vpp differential, both ranges
* The extracted multiplier's devices are renumbered, so their operating points can't be read by name.
* This bench runs the multiplier's schematic under the probe variant's name, with its loop probes idle
* (0 V and 0 A), which the sign-off does not replace by the extracted netlist.
.include $ROOT/build/probe/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp
.include $ROOT/build/probe/ota_probe.spice
.include $ROOT/build/probe/mult_probe.spice

* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica
* The tone is at f0/5 of each range, as in the distortion benches.
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 sin(1.0 0.25 10e3)
vin insrc 0 sin(1.0 -0.25 10e3)

.control
set num_threads=1

* Devices of the multiplier that must stay saturated, and the A-side follower of the range in use
set common_p = ( xmb7 xmb9 xmb13 xmb15 xmb17 xmd1 xmt1 xmt2 xma1 xma2 xma3 xma4 xma11 xma12 xmf1 xmf4 xmf5 xmr1 xmrc )
set common_n = ( xmb1 xmb5 xmb12 xmd6 xma5 xma6 xma7 xma8 xmf2 xmf3 xmc xms xmm )
set mults = ( xi1.xmp xi2.xmp )

foreach range 0 1
  alterparam rngv=$range
  reset
  if $range = 0
    let ftone = 10e3
    set pdevs = ( $common_p xmw1 xmw4 xmw5 )
    set ndevs = ( $common_n xmw2 xmw3 )
  else
    let ftone = 1e3
    set pdevs = ( $common_p xmn1 xmn4 xmn5 )
    set ndevs = ( $common_n xmn2 xmn3 )
  end
  alter @vip[sin] = [ 1.0 0.25 $&ftone ]
  alter @vin[sin] = [ 1.0 -0.25 $&ftone ]

  * Save the drain and saturation voltages over the run
  * These saves stand in the deck: a save of a device parameter in a sourced script has no effect,
  * and the parameter then reads as one value of the last point.
  foreach mult $mults
    foreach dev $pdevs
      save @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_pmos[vds] @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_pmos[vdss]
    end
    foreach dev $ndevs
      save @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_nmos[vds] @n.xdut.xbq.{$mult}.{$dev}.nsg13_hv_nmos[vdss]
    end
  end
  save outp outn

  * Run past the filter's settling (three decay times 2 Q / w0) and one whole period of the tone
  let tstop = 3*2*0.72/(2*pi*5*ftone) + 1/ftone
  let tstep = 1/(ftone*1000)
  optran 0 0 0 50n 40u 0
  tran $&tstep $&tstop 0 $&tstep

  * Stop if the transient ended early, so that no figure is printed from a cut run
  let tlast = time[length(time)-1]
  if tlast < tstop*0.9999
    echo "transient stopped early at $&tlast s"
    quit 1
  end

  * Find the worst VDS - VDSsat over the run, from rest to the peaks of the tone
  source benches/fixtures/headroom.ctl
  echo "worst multiplier device: $worstdev in $worstmult"
  if $range = 0
    echo "headroom_wide_v = $&headroom"
  else
    echo "headroom_narrow_v = $&headroom"
  end
end
.endc
.end
