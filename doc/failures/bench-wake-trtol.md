# Looser truncation tolerance in the wake benches

The wake_narrow bench spends most of its time in the clock burst. In a run at typical, 5,928 of its 6,815 accepted time points fell between en and the end of the burst (0.3 us to 4.4 us), about 144 a clock cycle, most of them within 2 ns after each clock edge and at the breakpoints ahead of it. The 300 us after ready took 636 points. To cut the burst, the bench was run by gear with trtol=20 instead of the default 7 and with a 2 us step limit. The first 1.2 us at typical took 6,143 Newton iterations against 9,039, and the whole run at fast got through (375 s, ready_us 3.9004, diff_mv 0.00067, cm_mv 0.044). The same deck at typical then stopped with "timestep too small" at node iref at 0.70 us, on a clock edge.

Cause: as in the failure note on timestep too small at clock edges, a change of the step sequence moves the stop from one clock edge to another and from corner to corner. The probe of the first 1.2 us had the 0.5 us limit, so it may not have taken the same steps as the full run (ngspice sets its smallest step from the limit). Which of the two changes caused the stop was not separated.

The wide-range wake, which integrates by trapezoidal integration, was then run with trtol=20 and its 0.5 us limit unchanged. It stopped with "timestep too small" at node xdut.xcore.xlspd.inb (the pd level shifter) at 2.65 us at typical and at 3.15 us at fast, both on clock edges.

With KLU in place of Sparse 1.3 (`.options klu`), wake_wide at typical had not finished after 8.6 CPU-minutes and was stopped, while the whole run with Sparse took 6.5 minutes.

Breakpoints ahead of the rising clock edges only, instead of every edge, took 12 % fewer time points in wake_wide at typical (4,197 against 4,755 accepted) but more Newton iterations per point, so the iterations fell by only 3.5 % (21,605 against 22,386) and the run time by about as much (365 s against 378 s of analysis, side by side). That change was not run at the other corners and was not kept.

Fix: both wake benches keep their integration settings, gear for wake_narrow and trapezoidal integration for wake_wide, at the default trtol and the 0.5 us limit. Within the clock burst a looser truncation tolerance is not a saving that they can keep. Saving only outp, outn and ready in wake_narrow gave the same figures and took 622 s against 626 s at typical, so that was not kept either.
