# Cascode headroom in the follower amplifier

The headroom rows, which take the worst VDS - VDSsat of the multiplier's saturated devices over a 1.0 Vpp run, first read -0.25 V at the fast corner. The device was MA10, the cascode on the diode side of the amplifier's PMOS load. Its gate bias vpc sat 2.3 V below vdd, so MA10's source followed vpc down while its drain is held at vdd - VGS(MA9), and MA10 was in triode at every corner.

Fix: MB6, the diode that makes vpc, was shortened from 12 um to 7 um, which lifts vpc to about vdd - 1.9 V. MA10 then keeps its margin, and MA9 and MA12 keep more than 0.2 V.

Next: the worst device was then MA8, the NMOS cascode on the output side, at the trough of node s (0.75 V at 1.0 Vpp). MA8 and the fold sink MA6 below it share those 0.75 V, and MA6 alone needs about 0.37 V of VDSsat because it is a plain copy of the 10 uA diode. The rows read -0.09 V (wide) and -0.06 V (narrow) at the fast corner. 
Second fix: the fold sinks MA5 and MA6 are now mirrored from a diode of low current density (MB4, 16 um by 2 um at 3 uA) and carry the load current only, while MA13 and MA14 carry the tail's part (see the note on the load current). The cascode bias vbca comes from a diode of high density over rhigh (see the note on bias tracking), and MA7 and MA8 are 24 um by 1 um. With p at 0.75 V, the trough of s, MA8 keeps 0.22 V at typical, 0.21 V at slow and 0.19 V at fast beyond VDSsat in a block run at rest, and the sinks keep 0.25 V or more. The headroom rows of the distortion benches give the figures over the whole swing.
