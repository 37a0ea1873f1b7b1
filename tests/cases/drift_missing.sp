* Drift reader on the hierarchy of matkap_core without the ys nodes

.subckt side
vs s 0 1
va a 0 1
vg g 0 1
.ends

.subckt integrator
xmp side
xmn side
.ends

.subckt biquad
vs1p s1p 0 1
vs1n s1n 0 1
vv1p v1p 0 1
vv1n v1n 0 1
vs2p s2p 0 1
vs2n s2n 0 1
xi1 integrator
xi2 integrator
.ends

.subckt core outp outn
vop outp 0 1
von outn 0 1
xbq biquad
.ends

xdut outp outn core

.control
set num_threads=1
set worstdrift = 0
source benches/fixtures/drift.ctl
echo "result drift = $driftmv"
echo "result worst = $worstdrift"
.endc
.end
