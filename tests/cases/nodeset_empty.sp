* Shared operating point with no node listed

v1 in 0 1
r1 in a 1k
r2 a 0 3k
.param opns1=0
.nodeset v(a)={opns1}

.control
set num_threads=1
set opnodes = ( )
optran 0 0 0 1n 200n 0
op
source benches/fixtures/nodeset.ctl
op
echo "result a = $&v(a)"
.endc
.end
