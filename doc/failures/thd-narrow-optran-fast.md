# Pseudo-transient operating point of thd_narrow at the fast corner

In the CI run of commit 22c1a4b, the first after the power-down pulls were added to the OTA and the multiplier, thd_narrow gave no value at the fast corner. The pseudo-transient that solves its operating point (200 ns step, 40 us) stopped with "Transient op failed, timestep too small", and every node of the last iteration read nan. The same bench had passed at fast in the CI run of commit f6f54e2 (-101.6 dBc), and thd_wide, supply, noise and mult_ac, which take the same 200 ns step, passed at every corner in the run that failed.

Cause: not traced to a node. The pseudo-transient keeps no waveform, and its log gives nan at every node. The pulls add a switch's junctions and gate overlap to every bias node of the core, which changes the pseudo-transient's path from zero. A 200 ns step is the largest that has worked there, and it was already known to fail the ac bench's range-swap fault (see the failure note on the pseudo-transient operating point at the fast corner).

Fix: thd_narrow takes the 50 ns step of the ac bench. Single runs of `signoff sim` gave -94.296 dBc at typical and -78.059 dBc at slow (-94.2963 dBc and -78.0589 dBc with 200 ns in the failed CI run) and -101.624 dBc at fast, in about 2 minutes a run.
