* Matkap loop stability by double injection
.include $ROOT/build/probe/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp
.include $ROOT/build/probe/ota_probe.spice
.include $ROOT/build/probe/mult_probe.spice

* The multipliers' memory sits in its preset state (az high), so its gate rests at the bias replica.
* In the hold pass az stays high with hold, as the sequencer sets them, so each memory is diode-connected to its return node.
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 1.0
vin insrc 0 1.0

.control
set num_threads=1
set worstdrift = 0
set otadm = 1e3
set otacm = 1e3
set otamhz = 1e3
set follower = 1e3
set copys = 1e3
set copyw = 1e3
set copyn = 1e3
set summing = 1e3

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
  reset
  optran 0 0 0 50n 40u 0

  * Check that the pseudo-transient has settled
  source benches/fixtures/drift.ctl
  if $driftmv > $worstdrift
    set worstdrift = $driftmv
  end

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
    if $loopmargin < $otadm
      set otadm = $loopmargin
    end
    if $loopmhz < $otamhz
      set otamhz = $loopmhz
    end

    * Common-mode loop of the OTA
    set loop = ota{$stage}_cm_$mode
    set group = ota_cm
    set probes = ( $ota )
    set labels = ( cm )
    set signs = ( 1 )
    source benches/fixtures/loopgain.ctl
    if $loopmargin < $otacm
      set otacm = $loopmargin
    end

    * Loop through the summing nodes, cut at every multiplier gate that senses one
    set loop = integrator{$stage}_n_$mode
    set group = mult_n
    set probes = ( $mult $mult $other $other )
    set labels = ( sum ref sum ref )
    set signs = ( -1 1 1 -1 )
    source benches/fixtures/loopgain.ctl
    if $loopmargin < $summing
      set summing = $loopmargin
    end
  end

  * Follower amplifier of one multiplier of the second integrator
  set mult = xdut.xbq.xi2.xmp
  set loop = mult2_follower_$mode
  set group = mult_follower
  set probes = ( $mult )
  set labels = ( follower )
  set signs = ( 1 )
  source benches/fixtures/loopgain.ctl
  if $loopmargin < $follower
    set follower = $loopmargin
  end

  * S-side copy follower
  set loop = mult2_copys_$mode
  set group = mult_copys
  set labels = ( copys )
  source benches/fixtures/loopgain.ctl
  if $loopmargin < $copys
    set copys = $loopmargin
  end

  * A-side copy follower of the selected range, the other one being cut off
  if $pass = 2
    set loop = mult2_copyn_$mode
    set group = mult_copyn
    set labels = ( copyn )
    source benches/fixtures/loopgain.ctl
    if $loopmargin < $copyn
      set copyn = $loopmargin
    end
  else
    set loop = mult2_copyw_$mode
    set group = mult_copyw
    set labels = ( copyw )
    source benches/fixtures/loopgain.ctl
    if $loopmargin < $copyw
      set copyw = $loopmargin
    end
  end
end

* Take the worst loop of the multiplier
set multpm = $follower
foreach margin $copys $copyw $copyn $summing
  if $margin < $multpm
    set multpm = $margin
  end
end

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
