* Shared operating point on a divider and a diode

* a sits near 0.87 V and b near 0.6 V, where the diode carries about 130 uA
v1 in 0 1
r1 in a 1k
r2 a b 2k
d1 b 0 dmod
.model dmod d
c1 a 0 1n
c2 b 0 1n

* The nodesets as the bench's generated file writes them, and a source on each parameter to read it
.param opns1=0 opns2=0
.nodeset v(a)={opns1}
.nodeset v(b)={opns2}
vread1 read1 0 {opns1}
vread2 read2 0 {opns2}

.control
set num_threads=1

* Nodes in the order of -D first and second
set opnodes = ( $first $second )
optran 0 0 0 10n 20u 0
op
let before1 = v($first)
let before2 = v($second)
set before1 = $&before1
set before2 = $&before2
source benches/fixtures/nodeset.ctl
op
echo "result before1 = $before1"
echo "result before2 = $before2"
let read1 = v(read1)
let read2 = v(read2)
let newton1 = v($first)
let newton2 = v($second)
echo "result read1 = $&read1"
echo "result read2 = $&read2"
echo "result newton1 = $&newton1"
echo "result newton2 = $&newton2"
.endc
.end
