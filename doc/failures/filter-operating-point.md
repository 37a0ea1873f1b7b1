# Operating point of the whole filter does not converge

The operating point of the whole biquad failed in gmin and source stepping in both ranges. ngspice then fell back to a short pseudo-transient, which settled in the wide range but left the narrow-range multipliers 0.5 V off their operating point, so the AC run gave a 134 kHz cutoff.

Cause: the follower loops of the multipliers settle slowly in the narrow range, and the default pseudo-transient stops too early.

Fix: every bench that starts from an operating point runs `optran 0 0 0 50n 200u 0` first, which gives the pseudo-transient 200 us. The narrow-range cutoff then came out at 5.04 kHz.
