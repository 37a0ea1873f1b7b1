* Loop gain reader on a cut that does not exist

* A loop without probe sources
.subckt plain
e1 x 0 in 0 -20
r1 x in 10k
rl in 0 10k
.ends

xplain plain

.control
set loop = missing
set group = missing
set probes = ( xplain )
set labels = ( t )
set signs = ( 1 )
source benches/fixtures/loopgain.ctl
.endc
.end
