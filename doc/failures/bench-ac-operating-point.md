# Faster operating point of the ac bench

The ac bench solves each range's operating point twice by the 40 us pseudo-transient with a 50 ns step, once for the sweep and once for the drift check's 10 us run, and each solve took 26 s of the 112 s of a run at typical. Four ways of solving it faster were tried, each in one run at typical, and none was kept.

- A 100 ns step: the first pseudo-transient (wide range) had not finished after 3.5 minutes, where 50 ns takes 26 s.
- The same step with the supplies ramped over 1 us (`optran 0 0 0 50n 40u 1u`): the first pseudo-transient had not finished after 2 minutes.
- 20 us instead of 40 us: 91 s against 112 s, so the last 20 us cost only about 5 s of each 26 s solve, and op_drift_mv rose from 5.7e-5 to 0.21. The cutoffs and Q moved by 0.01 % and 0.0003. Not kept, because the point is no longer at rest.
- The drift check first, then the sweep's operating point by a 2.5 us pseudo-transient, in the hope that it would start from the drift run's last point: the narrow range gave a cutoff of 82.6 kHz and a Q of 0.774, as an unsettled multiplier does.

Cause: ngspice starts every analysis from a cleared solution (see the failure note on the operating point shared by the injection runs), so only nodesets carry a point from one analysis to the next, and Newton from nodesets needs them on every net. The ac bench simulates the extracted multipliers, whose nets (about 240 at the devices, 162 of them named by the extraction only, net_101_5_96_24 and the like) are known only once the sign-off has extracted the layout, after the deck has been read.

The extracted multiplier's nets turned out to be known before the run after all. `signoff extract` writes the same subcircuit, net for net, as the one that the sign-off puts into an ac run, so a make rule listed every net of matkap_core with it (981 nets) for a trial. With nodesets on all of them, the wide range's sweep and drift check were started by Newton from the point of one pseudo-transient. The figures at typical agreed with those of the pseudo-transients (cutoff_wide_hz 50213.4 against 50213.3, ratio 0.0995844 against 0.0995846, Q and op_drift_mv equal to the digits printed), but the run took longer, not shorter. In two runs side by side at typical the wide range took 118 s against 54 s: 20 s for the pseudo-transient, 7 s to load the nodesets, 53 s for the sweep and 36 s for the drift check. The narrow range could not share its point at all (see the failure note on Newton from the narrow range's shared point).

Cause: the sparse solver chooses its pivot order in the first Newton iterations, while the nodesets still hold every node, and keeps it once they are released. After the Newton operating point the matrix held 174508 fill-in non-zeroes, against 11828 after the pseudo-transient, which explains why the sweep took about 41 s after it against 4 s after a pseudo-transient, and the drift check's 10 us transient 29 s against 9 s. The Newton solve itself took 6.6 s (19 iterations). The KLU solver, whose order does not depend on the values, was tried for the wide range's sweep, and its Newton did not converge in 100 iterations.

A third way kept the pseudo-transient for each sweep and started only the drift check from the sweep's own point: `.options keepopinfo` keeps that point as a plot, and the drift check ran by `uic` from initial conditions on the same 981 nets. At typical the run took 96 s, and the drift check read 12.6 mV at s2n in the wide range and 420 mV at a of the second integrator in the narrow range, where the point itself is at rest to 0.06 uV. The kit's rhigh is an r3_cmc device with nodes of its own (a thermal node and the contact nodes) that no netlist names, and under `uic` they start at 0 V and kick the resistor strings.

Fix: none kept. The bench keeps its two pseudo-transients per range, and the trial's make rule was dropped with it.
