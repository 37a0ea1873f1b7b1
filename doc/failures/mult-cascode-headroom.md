# Cascode headroom in the follower amplifier

The headroom rows, which take the worst VDS - VDSsat of the multiplier's saturated devices over a 1.0 Vpp run, first read -0.25 V at the fast corner. The device was MA10, the cascode on the diode side of the amplifier's PMOS load. Its gate bias vpc sat 2.3 V below vdd, so MA10's source followed vpc down while its drain is held at vdd - VGS(MA9), and MA10 was in triode at every corner.

Fix: MB6, the diode that makes vpc, was shortened from 12 um to 7 um, which lifts vpc to about vdd - 1.9 V. MA10 then keeps its margin, and MA9 and MA12 keep more than 0.2 V.

Still open: the worst device is now MA8, the NMOS cascode on the output side, at the trough of node s (0.75 V at 1.0 Vpp). MA8 and the fold sink MA6 below it share those 0.75 V, and MA6 alone needs about 0.37 V of VDSsat because it is a plain copy of the 10 uA diode. The rows read -0.09 V (wide) and -0.06 V (narrow) at the fast corner. A sink biased from a diode of lower current density, or a lower vbc with a wider MA8, is the next step.
