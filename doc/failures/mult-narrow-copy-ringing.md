# Ringing of the narrow-range copy followers in the drawn multiplier

With the four multipliers simulated as extracted from the drawn layout, the 5 kHz range rang at 1.6 MHz. In a scratch deck at typical (commit e77565e), a differential charge of 10 fC (0.2 uA for 50 ns at 2.0 us) into the first integrator's summing nodes, with hold and az low and each memory gate held through 1 MOhm at the level that a hold had stored, left v(xdut.xbq.s1p) - v(xdut.xbq.s1n) at -0.283 mV at 2.194 us, +0.173 mV at 2.504 us, -0.106 mV at 2.812 us and +0.065 mV at 3.121 us, so each cycle kept 0.38 of the one before. Into the second integrator's summing nodes each cycle kept 0.46. The stop band of the 5 kHz range peaked at -25.8 dB at 1.62 MHz (the ac bench's circuit swept to 5 MHz, typical).

The stability bench ran the multiplier's schematic at the time and read mult_pm 65.5, 65.2 and 66.6 degrees (CI run of commit 698087c). Cut in the drawn extraction instead (single runs of `signoff sim` with the bench of this change on the old layout), the narrow A-side copy follower of the second integrator kept 53.0, 50.4 and 58.9 degrees at typ, slow and fast, and the loop through the summing nodes crossed unity at 1.6 MHz on a resonant peak of +4.9 dB at typ and +8.8 dB at slow.

Cause: the narrow A-side copy follower's unity-gain frequency (1.6 MHz, set by CY3 of 0.22 pF) lay within a factor of 1.6 of the S-side copy follower's (2.6 MHz), and the two are tied through the 10 kOhm narrow R1, so any lag at s moves both. The drawn layout adds 61 fF at s and 49 fF at gs, where the schematic estimates 10 fF at s alone. Added as lumped capacitors to the schematic, those two nets took 14 to 18 degrees from the narrow copy loop at typical, while the layout's largest couplings (yn to ys 10.6 fF, zn to zs 17.9 fF, n5s to r1s 14.9 fF) took 1 degree or less each.

Fix: CY3 becomes two MIM units of 12 um by 22 um (0.80 pF, 3.7 times CY1), which puts the narrow copy's unity gain near 0.95 MHz, well below the S-side's. The drawn layout holds them in the compensation column. In single runs of `signoff sim` after the change, mult_pm reads 73.2, 78.0 and 70.0 degrees, the loop through the summing nodes no longer reaches unity (largest gain -7.5 dB at typ, -5.1 dB at slow, -12.0 dB at fast), and each cycle of the charge's ringing keeps 0.11 and 0.16 of the one before at 1.28 MHz. The stop band peaks at -32.7 dB at typ, -35.2 dB at slow and -26.8 dB at 0.95 MHz at fast. The narrow copy now lags more at 5 kHz: the ratio at typ falls from 0.0996 to 0.0990 (0.0980 to 0.0996 over 20 mismatch samples) and q_narrow from 0.696 to 0.689, both still inside their limits.

Tried on the schematic with the layout's capacitances lumped and not kept: a series rhigh of 60 kOhm with half the added capacitance, which gained 6 degrees on the copy loop but left the ringing nearly as it was; CY1 halved, which damps the ringing too but speeds the S-side copy in both ranges; and a shorter RN5, which made it worse.

A cut at the follower amplifier's ns gate alone reads 18 to 28 degrees on the schematic. It is no margin: with only that gate's gain nulled (a 1 MOhm and 1 nF low-pass on it), the filter is itself unstable, and after the same charge v1 grew to 124 mV by 6 us. The loop is covered by the cut at all four gates that sense a summing node (mult_n).
