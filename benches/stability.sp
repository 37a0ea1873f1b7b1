* Matkap loop stability by double injection
.include $ROOT/build/probe/integrator_drawn.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp
.include $ROOT/build/probe/ota_probe.spice
.include $ROOT/build/probe/mult_drawn.spice
.include $ROOT/build/probe/stability_nodeset.sp

* The four multipliers are the drawn layout as extracted, under the probe variant's name (see the Makefile).
* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica.
* In the hold pass az stays high with hold, as the sequencer sets them, so each memory is diode-connected to its return node.
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 1.0
vin insrc 0 1.0

.control
set num_threads=1
set worstdrift = 0
source build/probe/stability_nodeset.ctl

* Collect the margins of each group of loops
set otadm = ( )
set otacm = ( )
set otamhz = ( )
set follower = ( )
set copys = ( )
set copyw = ( )
set copyn = ( )
set summing = ( )

* Save the probe nodes and currents of every cut
foreach stage 1 2
  set ota = xdut.xbq.xi{$stage}.xota
  foreach label dmp dmn cm
    save {$ota}.probe_{$label} v.{$ota}.vprobe_{$label}#branch
  end
  foreach side xmp xmn
    set mult = xdut.xbq.xi{$stage}.{$side}
    foreach label follower copys copyw copyn sum ref
      save {$mult}.probe_{$label} v.{$mult}.vprobe_{$label}#branch
    end
  end
end

* Wide, narrow and hold, each from its own operating point
set modes = ( wide narrow hold )
foreach pass 1 2 3
  set mode = $modes[$pass]
  if $pass = 2
    alterparam rngv=1
  else
    alterparam rngv=0
  end
  if $pass = 3
    alterparam holdv=1
  else
    alterparam holdv=0
  end

  * Clear the nodesets of the mode before, so that the pseudo-transient starts from zero as before
  let index = 1
  foreach node $opnodes
    alterparam opns$&index = 0
    let index = index + 1
  end
  reset

  * Solve the operating point once by a pseudo-transient, then share it with every injection run.
  * Each analysis starts from a cleared solution, and Newton meets a singular matrix there unless
  * every net has a nodeset, so the runs start Newton from nodesets on every net.
  optran 0 0 0 50n 40u 0
  op
  source benches/fixtures/nodeset.ctl

  * Solve every narrow-range analysis by its own pseudo-transient instead.
  * Newton from the shared point meets a singular matrix in that range, and the pseudo-transient
  * that follows a failed Newton run does not finish.
  if $pass = 2
    optran 0 0 0 50n 40u 0
  end

  * Check that the shared operating point holds
  source benches/fixtures/drift.ctl

  foreach stage 1 2
    set ota = xdut.xbq.xi{$stage}.xota
    set mult = xdut.xbq.xi{$stage}.xmp
    set other = xdut.xbq.xi{$stage}.xmn

    * Differential loop of the OTA
    set loop = ota{$stage}_dm_$mode
    set group = ota_dm
    set probes = ( $ota $ota )
    set labels = ( dmp dmn )
    set signs = ( 1 -1 )
    source benches/fixtures/loopgain.ctl
    set otadm = ( $otadm $loopmargin )
    set otamhz = ( $otamhz $loopmhz )

    * Common-mode loop of the OTA
    set loop = ota{$stage}_cm_$mode
    set group = ota_cm
    set probes = ( $ota )
    set labels = ( cm )
    set signs = ( 1 )
    source benches/fixtures/loopgain.ctl
    set otacm = ( $otacm $loopmargin )

    * Loop through the summing nodes, cut at every multiplier gate that senses one
    set loop = integrator{$stage}_n_$mode
    set group = mult_n
    set probes = ( $mult $mult $other $other )
    set labels = ( sum ref sum ref )
    set signs = ( -1 1 1 -1 )
    source benches/fixtures/loopgain.ctl
    set summing = ( $summing $loopmargin )

    * Follower amplifier of one multiplier
    set loop = mult{$stage}_follower_$mode
    set group = mult_follower
    set probes = ( $mult )
    set labels = ( follower )
    set signs = ( 1 )
    source benches/fixtures/loopgain.ctl
    set follower = ( $follower $loopmargin )

    * S-side copy follower
    set loop = mult{$stage}_copys_$mode
    set group = mult_copys
    set labels = ( copys )
    source benches/fixtures/loopgain.ctl
    set copys = ( $copys $loopmargin )

    * A-side copy follower of the selected range, the other one being cut off
    if $pass = 2
      set loop = mult{$stage}_copyn_$mode
      set group = mult_copyn
      set labels = ( copyn )
      source benches/fixtures/loopgain.ctl
      set copyn = ( $copyn $loopmargin )
    else
      set loop = mult{$stage}_copyw_$mode
      set group = mult_copyw
      set labels = ( copyw )
      source benches/fixtures/loopgain.ctl
      set copyw = ( $copyw $loopmargin )
    end
  end
end

* Take the worst loop of each group
set values = ( $otadm )
source benches/fixtures/least.ctl
set otadm = $least
set values = ( $otacm )
source benches/fixtures/least.ctl
set otacm = $least
set values = ( $otamhz )
source benches/fixtures/least.ctl
set otamhz = $least
set values = ( $follower )
source benches/fixtures/least.ctl
set follower = $least
set values = ( $copys )
source benches/fixtures/least.ctl
set copys = $least
set values = ( $copyw )
source benches/fixtures/least.ctl
set copyw = $least
set values = ( $copyn )
source benches/fixtures/least.ctl
set copyn = $least
set values = ( $summing )
source benches/fixtures/least.ctl
set summing = $least

* Take the worst loop of the multiplier
set values = ( $follower $copys $copyw $copyn $summing )
source benches/fixtures/least.ctl
set multpm = $least

echo "op_drift_mv = $worstdrift"
echo "ota_dm_pm_deg = $otadm"
echo "ota_cm_pm_deg = $otacm"
echo "ota_crossover_mhz = $otamhz"
echo "mult_follower_pm_deg = $follower"
echo "mult_copys_pm_deg = $copys"
echo "mult_copyw_pm_deg = $copyw"
echo "mult_copyn_pm_deg = $copyn"
echo "mult_n_pm_deg = $summing"
echo "mult_pm_deg = $multpm"
.endc
.end
