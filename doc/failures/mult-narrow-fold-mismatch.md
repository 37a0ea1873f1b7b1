# Narrow range lost under mismatch

In the first sign-off run, 8 of the 20 mismatch samples of the ac bench gave a narrow-range cutoff of 5.4 kHz to 28 kHz, against 5.0 kHz without mismatch. The wide range held in every sample.

Cause: mismatch in the copy followers and in the return mirror's bias cancellation puts a DC current of a few hundred nA into each summing node. At the second integrator the only DC path is R12 (320 kOhm), so both summing nodes sat about 50 mV above vcm in a failing sample. The follower amplifier's (vcm, n) pair runs at 0.4 uA in the narrow range, in weak inversion, and 50 mV steers it almost fully. The (p, a) pair could not balance that on top of the amplifier's own offset, so a sat about 300 mV low and the multiplier stopped multiplying. Mirroring the fold sinks from the tail reference made it worse (12 of 20 out) and was taken back.

Fix: the reference gate of each follower amplifier (MA3, port ref) is tied to the other summing node of the same OTA instead of vcm. That pair now sees only the OTA input error, so a common-mode shift cancels. All 20 samples now give a ratio of 0.0987 to 0.1012 at typical. In the differential mode the multiplier now also returns its V(n) term a second time, which acts as a grounded capacitance at n, and in the common mode the loop through the multiplier is gone (-34 dB). The stability bench therefore breaks all four sense gates of the second integrator differentially (120 degrees in the narrow range at typical). A break at one gate alone no longer means anything, because the two summing nodes are now cross-coupled.
