* OTA open-loop gain and unity-gain frequency with its load
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.0
iib vdd ib 10u
xota vdd vss inp inn outp outn vcm ib ota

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
let gain = db(v(outp) - v(outn))
let phase = 180/pi*cph(v(outp) - v(outn))
meas ac gdc find gain at=10
meas ac fu when gain=0 fall=1
meas ac pu find phase at=fu
let ugfmhz = fu/1e6
let pm = 180 + pu
echo "ota_gain_db = $&gdc"
echo "ota_ugf_mhz = $&ugfmhz"
echo "ota_pm_deg = $&pm"
.endc
.end
