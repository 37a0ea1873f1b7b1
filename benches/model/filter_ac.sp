* Matkap response in each range and in hold
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/matkap_core.spice
.include $ROOT/benches/fixtures/core.sp

* The multipliers' memory sits in its preset state (az high), as in the ac bench
.param rngv=0 pdv=1 holdv=0 azv=1
vip ipsrc 0 dc 1.0 ac 0.5
vin insrc 0 dc 1.0 ac -0.5

.control
set num_threads=1
save outp outn

* Run the wide range, the narrow range, and the wide range in hold
* The responses are written for the datasheet's plot.
foreach mode 0 1 2
  if $mode = 1
    alterparam rngv=1
  else
    alterparam rngv=0
  end
  if $mode = 2
    alterparam holdv=1
  end
  reset
  optran 0 0 0 50n 40u 0
  ac dec 50 50 20e6

  * Read the cutoff as the ac bench does, with the passband at f0/100
  if $mode = 1
    let flow = 50
  else
    let flow = 500
  end
  let vout = v(outp) - v(outn)
  source benches/fixtures/cutoff.ctl
  if $mode = 0
    echo "cutoff_wide_hz = $&f3"
    echo "f90_wide_hz = $&f90"
    wrdata response_wide.txt hdb
  end
  if $mode = 1
    echo "cutoff_narrow_hz = $&f3"
    echo "f90_narrow_hz = $&f90"
    wrdata response_narrow.txt hdb
  end
  if $mode = 2
    let glowlin = 10^(glow/20)
    echo "hold_gain = $&glowlin"
    echo "hold_pole_hz = $&f3"
  end
end
.endc
.end
