* Least margin and crossover over loops of known margin

* Two poles, 1 kHz and 1 MHz, DC gain 60 dB: margin 51.90 deg at 0.7861 MHz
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

* A 100 kHz integrator loop plus a 10 MHz band-pass path of gain 3 and Q 2, crossing unity three times.
* Without poles after the band-pass: 90.59 deg at 0.09854 MHz. With two 10 MHz poles: 43.89 deg at 11.99 MHz.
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
xfirst bump extra=0
xlast bump extra=1

.control
set num_threads=1
set group = test
set signs = ( 1 )
set labels = ( t )

* Collect the margin and crossover of each loop, as the stability bench does
set margins = ( )
set crossings = ( )
foreach loop twopole first last
  set probes = ( x$loop )
  source benches/fixtures/loopgain.ctl
  set margins = ( $margins $loopmargin )
  set crossings = ( $crossings $loopmhz )
end

* Take the least in the order of the runs and in reverse
set values = ( $margins )
source benches/fixtures/least.ctl
echo "result margin_forward = $least"
set values = ( $margins[3] $margins[2] $margins[1] )
source benches/fixtures/least.ctl
echo "result margin_reverse = $least"
set values = ( $crossings )
source benches/fixtures/least.ctl
echo "result crossing_forward = $least"
set values = ( $crossings[3] $crossings[2] $crossings[1] )
source benches/fixtures/least.ctl
echo "result crossing_reverse = $least"
.endc
.end
