# Timestep too small at clock edges

Every bench with the sequencer acting stopped 0.4 us to 4 us into the run with "timestep too small", at a clock edge or just after one. The node named in the message changed from run to run (the first inverter of a level shifter, pd_n, bias_ok, iref, and once a diode node of the bench's own current source), so it did not point at a faulty circuit. With gear integration the last accepted point before the edge was quiet, and Newton still failed on the first step after the edge however short the step was. With trapezoidal integration the logic-low nodes rang from step to step by up to 0.3 uV between edges.

Tried, each on the wake run at the slow corner: gear and trapezoidal integration, KLU, rshunt from 1e12 down to 1e7 Ohm, gmin, vntol and abstol up to 100 times looser, reltol 1e-3 and 1e-5, xmu 0.3, itl4 500, 2 ns clock edges, smooth tanh-shaped clock, enable and reset edges, a transistor reference current source in place of the ideal one, and breakpoints every 1 ns or 2.5 ns through the whole burst. Each one moved the stop to another edge. Only a maximum step of 1 ns through the whole run got through every edge, at a cost far beyond the CI budget.

Fix: each transient bench with the sequencer has a pulse source, loaded by 1 MOhm and connected to nothing else, whose breakpoints fall 3 ns, 2 ns and 1 ns ahead of every clock edge. The step is then short into each edge. Every nominal run at every corner then went through, and so did the 10 narrow-range wake samples under mismatch. The benches also check that the run reached its stop time and print no figure otherwise, because an aborted run had still printed a power-down current of 0 uA.

Still open: 2 of the 10 wide-range wake samples under mismatch stopped the same way in the CI run, at 0.40 us and 1.75 us, with iref named. The cause inside ngspice and the PSP models was not found, so the fix is a workaround and the wake_wide_diff_mismatch row is not measured in full.
