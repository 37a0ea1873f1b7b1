# CI time with the extracted multiplier

With the multiplier's layout key set, the CI run of commit 8832855 took 2129 s and 266.1 CPU-minutes on 8 cores. The last CI run on the schematic netlists had taken 1259 s and 151.2 CPU-minutes.

Cause: the layout splits the multiplier into 123 transistors, where the schematic has 68 with fingers, and Magic adds about 2,400 capacitors to each multiplier, most of them couplings under 0.1 fF between crossing wires. An ac run at typical took 88 s extracted against 55 s on the schematic (single runs of `signoff sim`). Moving the couplings under 0.1 fF or 1 fF to ground saved little (153 s and 160 s against 169 s, side by side on a loaded machine), and merging the parallel transistors saved 19 %; neither was adopted, because the filter is to be judged on the extraction that the sign-off makes. The narrow-range wake integrates by gear since the multiplier was extracted (see the failure note on timestep too small at clock edges), which doubled its runs.

What was done: thd_wide, thd_narrow, supply, noise and mult_ac take a 200 ns pseudo-transient step instead of 50 ns, which cut an ac run at slow from 128 s to 82 s in a trial; the ac bench itself kept 50 ns, because the range-swap fault did not converge with 200 ns (see the failure note on the pseudo-transient operating point at the fast corner). In the CI run the sign-off started its runs in the order of the rows, not of the benches, so an order of the benches by length, tried once, did not shorten the wall time and was taken back.

Still open: the CI time stays in the pending list as ci_time. The stability bench (about 42 run-minutes of 271) solves its operating point again by a 40 us pseudo-transient before each of its 54 injection runs; a try that let Newton start from the previous solution failed at typ. The function bench (about 50 run-minutes) is bound by its windows, which the filter's time constants set.

The CI run of commit f6f54e2, which adds the model, logic and flow benches and two planted faults, took 2185 s and 267.2 CPU-minutes. Those benches cost 6.7 run-minutes and the faults of the filter 194 s of wall time, so the aim is missed by about as much as before. The pending row lists the attempts above: the pseudo-transient step (kept), the coupling capacitors moved to ground and the merged transistors (rejected), the order of the benches (no gain) and a Newton start in the stability bench (failed).

Later work shared the stability bench's operating point among its injection runs (see the failure note on the operating point shared by the injection runs), so the stability bench no longer solves it before each of them, pulled the bias nodes in power-down, which shortened the powerdown bench, and fitted the function bench's wide window by least squares. The CI run of commit 698087c took 1854 s and 222.5 CPU-minutes (2040 s and 243.2 CPU-minutes in the run of commit 02d44c4, with the same circuits), still above the ceiling of 200. The pending row and the README's cost table give each lever's saving.
