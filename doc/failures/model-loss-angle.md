# Model cutoff off by the multiplier's loss

The first model took the multiplier's loss angle as a fixed conductance across each integrating capacitance, evaluated at the cutoff, and folded it into the biquad's Q and DC gain. Its cutoff then missed the filter's .ac by 2.7 % in the wide range and 4.7 % in the narrow range at typical, and by 3.6 % in the wide range at fast. The pole frequency was right to 0.1 % (the -90 degree point of the filter's response), so only the damping was wrong. An in-circuit reading of each integrator's admittance in the filter's .ac agreed with the blocks, which put the error in the model's form rather than in the block figures. The loss grows with frequency, so it lowers the response near the cutoff without touching the DC gain, and a constant Q and gain cannot show both.

Fix: each integrator of the model is w0/s with a zero at 1/lag, where lag is the multiplier's loss angle over its frequency, less the OTA's 1/wt. The model bench then reads the cutoff within 0.45 % at every corner.
