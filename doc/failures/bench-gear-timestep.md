# Timestep too small in the level shifter's input stage

Every bench with the sequencer acting stopped at a clock edge, 1 us to 4 us into the run, with "timestep too small" on the first inverter node (inb) of a level shifter. It happened at every corner, with gear integration. A larger wire load on that node made it stop earlier, and a higher iteration limit (itl4 = 100) did not help.

Fix: the simulations use trapezoidal integration. The same 1.6 us window that had stopped at 1.0 us at the fast corner then ran through. The transient benches also check that the run reached its stop time and print no figure otherwise, because an aborted run had still printed a power-down current of 0 uA.
