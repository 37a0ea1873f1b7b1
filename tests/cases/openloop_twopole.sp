* Open-loop reader on an amplifier of known gain and poles

* 60 dB with poles at 1 kHz and 1 MHz, fully differential: unity gain at 0.7861 MHz, margin 51.90 deg
vin in 0 dc 0 ac 1
e1 n1 0 in 0 1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
ep twopolep 0 n4 0 0.5
en twopolen 0 n4 0 -0.5

* Flat gain of 10, which never falls to unity
ef flatp 0 in 0 5
eg flatn 0 in 0 -5

.control
set num_threads=1

* Sweep as the OTA bench does and read the pair named by -D output=NAME
ac dec 20 10 1g
let vout = v({$output}p) - v({$output}n)
let flow = 10
source benches/fixtures/openloop.ctl
echo "result gain_db = $&gdc"
echo "result ugf_mhz = $&ugfmhz"
echo "result pm_deg = $&pm"
.endc
.end
