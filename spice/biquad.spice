* Tow-Thomas biquad

* R = Rin = 320 kOhm and Ceq = 10 pF or 100 pF set the cutoff. RQ sets Q near 0.7.
* RQ is 7 % above Q R to make up for the phase lag of the multipliers at the cutoff.
.subckt biquad vdd vss inp inn outp outn vcm ib1 ib2 ibm1 ibm2 ibm3 ibm4 rng rngb hold holdb az azb pd pdn

* Input resistors
xrinp inp s1p vss rppd w=0.5u l=622u m=1 b=0
xrinn inn s1n vss rppd w=0.5u l=622u m=1 b=0

* Lossy integrator
xi1 vdd vss s1p s1n v1p v1n vcm ib1 ibm1 ibm2 rng rngb hold holdb az azb pd pdn integrator
xrqp v1n s1p vss rppd w=0.5u l=467u m=1 b=0
xrqn v1p s1n vss rppd w=0.5u l=467u m=1 b=0

* Second integrator
xr12p v1p s2p vss rppd w=0.5u l=622u m=1 b=0
xr12n v1n s2n vss rppd w=0.5u l=622u m=1 b=0
xi2 vdd vss s2p s2n outp outn vcm ib2 ibm3 ibm4 rng rngb hold holdb az azb pd pdn integrator

* Feedback from the outputs, crossed for negative feedback
xr21p outp s1n vss rppd w=0.5u l=622u m=1 b=0
xr21n outn s1p vss rppd w=0.5u l=622u m=1 b=0

* Hold-mode copies, a third of each resistor
* Each switch sits at the driven end of its copy (input or OTA output), so no switch junction
* or gate overlap loads a summing node, and the switch's charge reaches it only through the copy.
xhinp inp hinp hold holdb vdd vss tgate
xcinp hinp s1p vss rppd w=0.5u l=207.33u m=1 b=0
xhinn inn hinn hold holdb vdd vss tgate
xcinn hinn s1n vss rppd w=0.5u l=207.33u m=1 b=0
xhqp v1n hqp hold holdb vdd vss tgate
xcqp hqp s1p vss rppd w=0.5u l=155.67u m=1 b=0
xhqn v1p hqn hold holdb vdd vss tgate
xcqn hqn s1n vss rppd w=0.5u l=155.67u m=1 b=0
xh12p v1p h12p hold holdb vdd vss tgate
xc12p h12p s2p vss rppd w=0.5u l=207.33u m=1 b=0
xh12n v1n h12n hold holdb vdd vss tgate
xc12n h12n s2n vss rppd w=0.5u l=207.33u m=1 b=0
xh21p outp h21p hold holdb vdd vss tgate
xc21p h21p s1n vss rppd w=0.5u l=207.33u m=1 b=0
xh21n outn h21n hold holdb vdd vss tgate
xc21n h21n s1p vss rppd w=0.5u l=207.33u m=1 b=0

* Estimated wire loads on the long resistor runs
cw1p v1p vss 30f
cw1n v1n vss 30f

* Estimated wire loads on the copy runs, three into each first summing node and one into each second
cwc1p s1p vss 20f
cwc1n s1n vss 20f
cwc2p s2p vss 10f
cwc2n s2n vss 10f
.ends biquad
