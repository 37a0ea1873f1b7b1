* Level shifter, delay and static current
.param vddlon=1

* Supplies and the 1.2 V input through 1 kOhm with 1 ns edges
vdd vdd 0 {vdd}
vddl vddl 0 {vddl*vddlon}
vss vss 0 0
vin insrc 0 pulse(0 {vddl*vddlon} 0.2u 1n 1n 0.4u 1u)
rin insrc in 1k
xls vdd vddl vss in out outb lshift

* Gate load of the hold line, four multipliers and the resistor copies, as MIM
xcout out vss cap_cmim w=12u l=12u m=1
xcoutb outb vss cap_cmim w=12u l=12u m=1

.control
set num_threads=1
tran 0.5n 1.2u 0 0.5n

* Stop if the transient ended early, so that no figure is printed from a cut run
let tlast = time[length(time)-1]
if tlast < 1.1999u
  echo "transient stopped early at $&tlast s"
  quit 1
end

* Measure both delays from the input's mid point to the output's
let vmid = vddl/2
let vomid = vdd/2
meas tran tinr when v(in)=vmid rise=1
meas tran toutr when v(out)=vomid rise=1
meas tran tinf when v(in)=vmid fall=1
meas tran toutf when v(out)=vomid fall=1
let drise = 1e9*(toutr - tinr)
let dfall = 1e9*(toutf - tinf)
echo "lshift_rise_ns = $&drise"
echo "lshift_fall_ns = $&dfall"
if drise > dfall
  let dworst = drise
else
  let dworst = dfall
end
echo "lshift_delay_ns = $&dworst"

* Take the static current in both states from the supplies
meas tran ihv avg i(vdd) from=0.5u to=0.6u
meas tran ihl avg i(vddl) from=0.5u to=0.6u
meas tran ilv avg i(vdd) from=1.1u to=1.2u
meas tran ill avg i(vddl) from=1.1u to=1.2u
let ihna = 1e9*(abs(ihv) + abs(ihl))
let ilna = 1e9*(abs(ilv) + abs(ill))
echo "lshift_static_high_na = $&ihna"
echo "lshift_static_low_na = $&ilna"

* Repeat with vddl absent, where the shifter must hold its output low
alterparam vddlon=0
reset
tran 0.5n 1.2u 0 0.5n
meas tran outmax max v(out) from=0.1u to=1.2u
meas tran ioff avg i(vdd) from=1.0u to=1.2u
let ioffna = 1e9*abs(ioff)
echo "lshift_novddl_out_v = $&outmax"
echo "lshift_novddl_na = $&ioffna"
.endc
.end
