* Loop gain reader on a loop that never falls to unity

* Flat gain of 10, which no sweep can cross
.subckt flat
e1 x 0 probe_t 0 -20
ro x net 10k
rl probe_t 0 10k
vprobe_t net probe_t dc 0 ac 0
iprobe_t 0 net dc 0 ac 0
.ends

xflat flat

.control
set loop = flat
set group = flat
set probes = ( xflat )
set labels = ( t )
set signs = ( 1 )
source benches/fixtures/loopgain.ctl
.endc
.end
