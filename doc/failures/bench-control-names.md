# Names that the ngspice control language reads otherwise

The first function run with the least-squares fit of the narrow-range tone printed no figure. The window length had been measured into a vector named gt, which the control language reads as the operator "greater than", so every expression that used it failed and the later measures found no vector. The headroom loop in the distortion benches had a similar fault, where "$mult.$dev" was read as a variable named "mult." and the worst device was not named.

Fix: the vector is named gwin, and the headroom loop keeps the multiplier and the device in two variables. The fit was then tried on a deck with known tones before the long run, and it returned their amplitudes to within 0.01 dB.
