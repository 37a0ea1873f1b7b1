# Pseudo-transient operating point of the noise bench at the slow corner

In the CI run of commit 0cb7f80, the first with the narrow copy's compensation grown to 0.80 pF, the noise bench gave no value at the slow corner. The pseudo-transient that solves its operating point (200 ns step, 40 us) stopped with "Transient op failed, timestep too small", every node of the last iteration read nan, and the gmin and source stepping behind it ran for 1032 s before the run ended. The stretch row noise is the only one that the bench feeds, so nothing else failed with it.

Cause: not traced to a node, as with thd_narrow before (see the failure note on the pseudo-transient operating point of thd_narrow at the fast corner). The pseudo-transient keeps no waveform, and the larger MIM on yn changes its path from zero.

Fix: the noise bench takes the 50 ns step of the ac bench. A single run of `signoff sim` at slow gave 951.35 uV (951.4 uV in the CI run of commit 698087c) in 160 s.
