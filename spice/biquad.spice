* Tow-Thomas biquad

* R = Rin = 320 kOhm and Ceq = 10 pF or 100 pF set the cutoff. RQ sets Q near 0.7.
* RQ is 7 % above Q R to make up for the phase lag of the multipliers at the cutoff.
.subckt biquad vdd vss inp inn outp outn vcm ib1 ib2 ibm1 ibm2 ibm3 ibm4 rng rngb hold holdb

* Input resistors
xrinp inp s1p vss rppd w=0.5u l=622u m=1 b=0
xrinn inn s1n vss rppd w=0.5u l=622u m=1 b=0

* Lossy integrator
xi1 vdd vss s1p s1n v1p v1n vcm ib1 ibm1 ibm2 rng rngb hold holdb integrator
xrqp v1n s1p vss rppd w=0.5u l=467u m=1 b=0
xrqn v1p s1n vss rppd w=0.5u l=467u m=1 b=0

* Second integrator
xr12p v1p s2p vss rppd w=0.5u l=622u m=1 b=0
xr12n v1n s2n vss rppd w=0.5u l=622u m=1 b=0
xi2 vdd vss s2p s2n outp outn vcm ib2 ibm3 ibm4 rng rngb hold holdb integrator

* Feedback from the outputs, crossed for negative feedback
xr21p outp s1n vss rppd w=0.5u l=622u m=1 b=0
xr21n outn s1p vss rppd w=0.5u l=622u m=1 b=0

* Estimated wire loads on the long resistor runs
cw1p v1p vss 30f
cw1n v1n vss 30f
.ends biquad
