# Follower-amplifier load current changed with the range

With the return-current memory added, the operating-point margins of the multiplier were read at rest in both ranges. In the narrow range the PMOS load of the follower amplifier, MA9 and MA11, kept only 0.11 V beyond VDSsat at typical, against 0.37 V in the wide range.

Cause: the amplifier's tail runs at 5.2 uA in the wide range and at 0.46 uA in the narrow range, while the fold sinks MA5 and MA6 carried a fixed 8.6 uA. The load therefore carried 3.35 uA in the wide range and 8.05 uA in the narrow one, and no single cascode bias suits both. Widening the load moved the loss to the diode-side cascode MA10. The diode and its cascode share VSG of MA9, about 1.0 V at typical and less at fast, so both cannot keep 0.2 V beyond VDSsat at 100 C.

Fix: each fold node gets a second sink, MA13 and MA14, mirrored from the tail reference dref, so the load current stays near 3.3 uA in both ranges. MA10 is removed and MA9 is a plain diode. Its drain voltage no longer matches MA11's, which gives the amplifier a systematic offset of some millivolts; that offset only moves the DC voltage of a, which carries no DC current. Every device of the amplifier then keeps 0.2 V or more at rest at typical, slow and fast, read from the operating point of a block run with p, n, ns and ref at 1.0 V.
