* Distortion reader on a tone of known harmonics

* 10 kHz tone of 0.5 V differential on a 1 V common mode, with harmonics 2, 3 and 5 of 2.5 mV,
* 1.25 mV and 0.5 mV on one side at arbitrary phases: THD = -44.915 dBc.
* The 25 mV sixth harmonic lies outside the five that are read.
vtonep outp a sin(1.0 0.25 10k)
vsecond a b sin(0 2.5m 20k 0 0 30)
vthird b c sin(0 1.25m 30k 0 0 70)
vfifth c d sin(0 0.5m 50k 0 0 -40)
vsixth d 0 sin(0 25m 60k 0 0 10)
vtonen outn 0 sin(1.0 -0.25 10k)

.control
set num_threads=1

* Run as the wide distortion bench does, and read the window from -D from=T to=T
tran 0.1u 300u 0 0.1u
let vd = v($output) - v(outn)
let ftone = 10e3
let tfrom = $from
let tto = $to
source benches/fixtures/thd.ctl
echo "result thd = $&thd"
.endc
.end
