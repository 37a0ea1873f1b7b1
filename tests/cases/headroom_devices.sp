* Headroom reader on saved device voltages of known margin

* The vectors that tests/cases/headroom_devices.tcl writes to the raw file given as -D raw=FILE give VDS - VDSsat at least of
* 0.5 and 0.45 V (xma1, xma2), 0.3 and 0.65 V (xmc, xms) in xi1.xmp, and
* 0.4 and 0.14 V (xma1, xma2), 0.4 and 0.25 V (xmc, xms) in xi2.xmp.
vdummy a 0 1
rdummy a 0 1k

.control
op
load $raw

* Visit the worst device sixth of eight (-D order=1), first (order=2) or last of six (order=3)
set mults = ( xi1.xmp xi2.xmp )
set pdevs = ( xma1 xma2 )
set ndevs = ( xmc xms )
if $order = 2
  set mults = ( xi2.xmp xi1.xmp )
  set pdevs = ( xma2 xma1 )
  set ndevs = ( xms xmc )
end
if $order = 3
  set ndevs = ( )
end

* A device that was not saved, or no multiplier at all
if $?unsaved
  set ndevs = ( xmc xms xmz )
end
if $?empty
  set mults = ( )
end
source benches/fixtures/headroom.ctl
echo "result headroom = $&headroom"
echo "result device = $worstdev"
echo "result mult = $worstmult"
.endc
.end
