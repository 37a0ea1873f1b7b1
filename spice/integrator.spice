* Integrator

* One OTA with a multiplier from each output to the opposite summing node
.subckt integrator vdd vss inp inn outp outn vcm ibota ibmp ibmn rng rngb hold holdb az azb pd pdn
xota vdd vss inp inn outp outn vcm ibota pd pdn ota

* Refer each follower amplifier to the other summing node, not to vcm.
* Mismatch can lift both summing nodes some 50 mV off vcm, and that would steer the narrow-range pair to its limit.
xmp vdd vss outp inn inn inp ibmp rng rngb hold holdb az azb pd pdn mult
xmn vdd vss outn inp inp inn ibmn rng rngb hold holdb az azb pd pdn mult

* Estimated wire loads on the summing nodes and outputs
cwip inp vss 15f
cwin inn vss 15f
cwop outp vss 20f
cwon outn vss 20f
.ends integrator
