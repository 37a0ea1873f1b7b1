* Loop gain reader on loops of known margin

* Two poles, 1 kHz and 1 MHz, DC gain 60 dB once the 10 kOhm load halves the driver
.subckt twopole
e1 n1 0 probe_t 0 -2000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
e3 x 0 n4 0 1
ro x net 10k
rl probe_t 0 10k
vprobe_t net probe_t dc 0 ac 0
iprobe_t 0 net dc 0 ac 0
.ends

* The same loop, fully differential, cut on both sides
.subckt differential
e1 n1 0 probe_p probe_n -1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
ep xp 0 n4 0 1
en xn 0 n4 0 -1
rop xp netp 10k
ron xn netn 10k
rlp probe_p 0 10k
rln probe_n 0 10k
vprobe_p netp probe_p dc 0 ac 0
iprobe_p 0 netp dc 0 ac 0
vprobe_n netn probe_n dc 0 ac 0
iprobe_n 0 netn dc 0 ac 0
.ends

* Gain of one half, never reaching unity
.subckt small
e1 x 0 probe_t 0 -1
ro x net 10k
rl probe_t 0 10k
vprobe_t net probe_t dc 0 ac 0
iprobe_t 0 net dc 0 ac 0
.ends

* A 100 kHz integrator loop plus a 10 MHz band-pass path of gain 3 and Q 2, crossing unity three times.
* Without poles after the band-pass the first crossing is the worst, with two 10 MHz poles the last one.
.subckt bump extra=0
e1 a 0 probe_t 0 -2
e2 p1 0 a 0 100
r1 p1 lp 1k
c1 lp 0 159.155n
e3 b1 0 a 0 3
lb b1 b2 31.831u
cb b2 b3 7.9577p
rb b3 0 1k
e4 b4 0 b3 0 1
rp1 b4 b5 1k
cp1 b5 0 {extra*15.9155p}
e5 b6 0 b5 0 1
rp2 b6 b7 1k
cp2 b7 0 {extra*15.9155p}
es1 x m lp 0 1
es2 m 0 b7 0 1
ro x net 10k
rl probe_t 0 10k
vprobe_t net probe_t dc 0 ac 0
iprobe_t 0 net dc 0 ac 0
.ends

xtwopole twopole
xdifferential differential
xsmall small
xfirst bump extra=0
xlast bump extra=1

.control
set group = test
set signs = ( 1 )
set labels = ( t )

set loop = twopole
set probes = ( xtwopole )
source benches/fixtures/loopgain.ctl

set loop = differential
set probes = ( xdifferential xdifferential )
set labels = ( p n )
set signs = ( 1 -1 )
source benches/fixtures/loopgain.ctl

set loop = small
set group = small
set probes = ( xsmall )
set labels = ( t )
set signs = ( 1 )
source benches/fixtures/loopgain.ctl

set loop = first
set probes = ( xfirst )
source benches/fixtures/loopgain.ctl

set loop = last
set probes = ( xlast )
source benches/fixtures/loopgain.ctl
.endc
.end
