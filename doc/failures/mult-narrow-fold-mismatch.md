# Narrow range lost under mismatch

In the first sign-off run, 8 of the 20 mismatch samples of the ac bench gave a narrow-range cutoff of 5.4 kHz to 28 kHz, against 5.0 kHz without mismatch. The wide range held in every sample.

Cause: mismatch in the copy followers and in the return mirror's bias cancellation puts a DC current of a few hundred nA into each summing node. At the second integrator the only DC path is R12 (320 kOhm), so its summing nodes sat up to 50 mV above vcm in a failing sample. The follower amplifier's (vcm, n) pair runs at 0.4 uA in the narrow range, in weak inversion, and 50 mV steers it almost fully, so the amplifier's output sat at its lower rail and the multiplier stopped multiplying.

Tried: mirroring the fold sinks from the tail reference, so that they scale with the range. That made it worse (12 of 20 samples out, and the summing-node loop margin fell from 75 to 40 degrees), so it was taken back.

Still open: the pair must see the summing-node error without its common-mode offset, for example by referring it to the opposite summing node instead of vcm, or it needs a linear range of 100 mV or more in the narrow range. The ratio_mismatch row stays listed in the pending list until then.
