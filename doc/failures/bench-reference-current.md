# Timestep too small on iref

The first wake testbench fed iref from an ideal 10 uA source. When the bias cell came out of power-down the pin had no defined voltage for a moment, and the transient stopped at 2.5 us with "timestep too small" on iref.

Fix: the reference is a current source with 10 MOhm of output resistance and 1 pF of pin capacitance, as a bench reference would be.
