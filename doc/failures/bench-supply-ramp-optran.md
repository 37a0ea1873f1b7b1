# Operating point fails with ramped supply sources

The wake mode of the core fixture first ramped vdd and vddl by writing their sources as PWL. The ac bench, which shares the fixture and settles its operating point by optran, then failed at typical with "Transient op failed, timestep too small", and every node read nan, although the PWL sources held their full value from time zero in that bench. With vdd and vddl written as DC sources and the control sources left as PWL, the same run converged and gave the same cutoffs.

A full supply from time zero under uic was tried in the wake benches as well. It ran with the first-cut multiplier, but with the return-current memory the narrow-range wake stopped at its first time point ("trouble with node iref").

Fix: vdd and vddl stay DC sources, and each has a PWL source in series. It is zero in the static benches, where optran accepts it, and in the wake benches it steps from minus the supply to zero over 50 ns, so the supplies ramp up as they do in the benches with the sequencer.
