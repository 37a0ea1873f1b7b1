* Cutoff and Q reader on responses of known f0 and Q

* Unity-gain Sallen-Key low-pass, f0 = 1/(2 pi R sqrt(C1 C2)) = 10 kHz and Q = sqrt(C1/C2)/2,
* followed by a gain stage
.subckt sallenkey in out c1=1n c2=1n gain=1
r1 in a 10k
r2 a b 10k
c1 a out1 {c1}
c2 b 0 {c2}
e1 out1 0 b 0 1
e2 out 0 out1 0 {gain}
.ends

vin in 0 dc 0 ac 1

* Q = 1 with a gain of 2 (-3 dB at 12.720 kHz), and Q = 0.6 with a gain of 1 (-3 dB at 8.2708 kHz)
xpeaked in peaked sallenkey c1=3.18310n c2=0.795775n gain=2
xdamped in damped sallenkey c1=1.90986n c2=1.32629n gain=1

* Inverted copy, whose phase starts at 180 degrees
einverted inverted 0 peaked 0 -1

* First order at 10 kHz, whose phase never reaches -90 degrees
rfirst in first 10k
cfirst first 0 1.59155n

* Flat response
eflat flat 0 in 0 0.5

.control
set num_threads=1

* Sweep as the ac bench does and read the output named by -D output=NODE
ac dec 100 50 5e6
let vout = v($output)
let flow = 100
source benches/fixtures/cutoff.ctl
echo "result glow = $&glow"
echo "result f3 = $&f3"
echo "result f90 = $&f90"
echo "result q = $&q"
.endc
.end
