* OTA open-loop gain and unity-gain frequency with its load
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.0
iib vdd ib 10u
vpd pd 0 0
vpdn pdn 0 {vdd}
xota vdd vss inp inn outp outn vcm ib pd pdn ota

* Close the loop at DC only, through 1 GOhm, and drive the inputs through 1 F
rfp outp inn 1g
rfn outn inp 1g
vacp acp 0 dc 1.0 ac 0.5
vacn acn 0 dc 1.0 ac -0.5
cip inp acp 1
cin inn acn 1

* The ADC's 2 pF and the 5 pF of a multiplier's Cf on each output
clp outp 0 7p
cln outn 0 7p

.control
set num_threads=1
op
ac dec 20 10 1g

* Read the gain from 10 Hz, the unity-gain frequency and the phase margin
let vout = v(outp) - v(outn)
let flow = 10
source benches/fixtures/openloop.ctl
echo "ota_gain_db = $&gdc"
echo "ota_ugf_mhz = $&ugfmhz"
echo "ota_pm_deg = $&pm"
.endc
.end
