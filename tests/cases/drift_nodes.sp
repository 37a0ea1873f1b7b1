* Drift reader on nodes of known ramps, in the hierarchy of matkap_core

* Every node that the reader lists is held at 1 V, except the memory gates g, which ramp by
* a parameter over the 10 us run, so that their swing over its last 5 us is half of it
.subckt side ramp=0
vs s 0 1
va a 0 1
vg g 0 pwl(0 1 10u {1 + ramp})
vys ys 0 1
.ends

.subckt integrator early=0 late=0
xmp side ramp={early}
xmn side ramp={late}
.ends

.subckt biquad early=0 late=0
vs1p s1p 0 1
vs1n s1n 0 1
vv1p v1p 0 1
vv1n v1n 0 1
vs2p s2p 0 1
vs2n s2n 0 1
xi1 integrator early={early}
xi2 integrator late={late}
.ends

.subckt core outp outn early=0 late=0
vop outp 0 1
von outn 0 1
xbq biquad early={early} late={late}
.ends

* The ramp of xi1.xmp.g is early in the reader's list, that of xi2.xmn.g late
.param early=0 late=0
xdut outp outn core early={early} late={late}

.control
set num_threads=1
set worstdrift = 0

* Two passes with the ramps of -D early1, late1, early2 and late2
alterparam early=$early1
alterparam late=$late1
reset
source benches/fixtures/drift.ctl
echo "result drift1 = $driftmv"
echo "result node1 = $driftnode"
alterparam early=$early2
alterparam late=$late2
reset
source benches/fixtures/drift.ctl
echo "result drift2 = $driftmv"
echo "result node2 = $driftnode"
echo "result worst = $worstdrift"
.endc
.end
