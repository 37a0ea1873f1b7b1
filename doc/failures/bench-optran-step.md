# Pseudo-transient operating point at the fast corner

With the multiplier that carries the return-current memory, the stability bench stopped at its first operating point at the fast corner with "Transient op failed, timestep too small", and every node read nan. The pseudo-transient started from zero with a 100 ns step, and the rppd and rhigh models warned that their internal voltages had passed vmax just before. The same step worked at typical and slow. A 500 ns step, tried to save time, failed the same way at typical.

Cause: every supply and bias starts at once when the pseudo-transient begins, and at ff and 100 C the start-up is fast enough that a 100 ns step overshoots it. Ramping the supplies over 1 us got through but left the output 8 mV from the settled point at 40 us.

Fix: every bench that starts from an operating point runs `optran 0 0 0 50n 40u 0`. In the wide range at typical and fast its node voltages agree within 10 uV with those of a 200 us run. At slow in the narrow range the second summing node is still 0.2 mV from its 200 us value, and a 20 us run leaves 2.3 mV at typical, so 40 us is the shortest that was kept. Each such bench prints op_drift_mv, the largest move of the slow nodes over the last 5 us of a 10 us run from the operating point, so a point that has not settled shows up as a figure (0.013 mV at slow in the narrow range, below 0.001 mV elsewhere).

With the extracted multipliers the pseudo-transient was the largest part of an ac run. A 200 ns step gave the same figures within 0.01 % and the same op_drift_mv at slow and fast on the benches that simulate the extracted multipliers (ac, thd_wide, thd_narrow, supply, noise, and the 20 mismatch samples of ratio_mismatch at typ), and cut an ac run at slow from 128 s to 82 s. Those benches and mult_ac used it for one CI run, in which the planted range-swap fault, which reruns the ac bench with the range levels swapped, stopped at slow and fast with "Transient op failed, timestep too small" instead of missing the ratio row, so the fault was not caught. The ac bench therefore keeps 50 ns; thd_wide, thd_narrow, supply, noise and mult_ac keep 200 ns, with which every one of their runs at every corner went through in that CI run. The stability and headroom benches, which run the multiplier's schematic under its probe variant's name, stopped at fast with "Transient op failed, timestep too small" with a 200 ns step, as in the first case above, and keep 50 ns.
