# Faster operating point of the ac bench

The ac bench solves each range's operating point twice by the 40 us pseudo-transient with a 50 ns step, once for the sweep and once for the drift check's 10 us run, and each solve took 26 s of the 112 s of a run at typical. Four ways of solving it faster were tried, each in one run at typical, and none was kept.

- A 100 ns step: the first pseudo-transient (wide range) had not finished after 3.5 minutes, where 50 ns takes 26 s.
- The same step with the supplies ramped over 1 us (`optran 0 0 0 50n 40u 1u`): the first pseudo-transient had not finished after 2 minutes.
- 20 us instead of 40 us: 91 s against 112 s, so the last 20 us cost only about 5 s of each 26 s solve, and op_drift_mv rose from 5.7e-5 to 0.21. The cutoffs and Q moved by 0.01 % and 0.0003. Not kept, because the point is no longer at rest.
- The drift check first, then the sweep's operating point by a 2.5 us pseudo-transient, in the hope that it would start from the drift run's last point: the narrow range gave a cutoff of 82.6 kHz and a Q of 0.774, as an unsettled multiplier does.

Cause: ngspice starts every analysis from a cleared solution (see the failure note on the operating point shared by the injection runs), so only nodesets carry a point from one analysis to the next, and Newton from nodesets needs them on every net. The ac bench simulates the extracted multipliers, whose nets (about 240 at the devices, 162 of them named by the extraction only, net_101_5_96_24 and the like) are known only once the sign-off has extracted the layout, after the deck has been read.

Fix: none yet. The bench keeps its two pseudo-transients per range. Sharing one of them, as the stability bench does, would save about 46 % of each run (2 of 4 solves), if the net list of the extracted multiplier were available when the deck is read, for example in a command bench that builds its deck from `$SIGNOFF_NETLIST`.
