# Wake with iref absent: where the run time goes

A run of wake_noiref at typical takes about 340 s for 6 us, which per microsecond is far more than a wake with iref present. The plan put this on the core's bias nodes, which have no defined current while the reference is missing.

A trace does not bear that out. The bench was run for 6 us at typical on the schematic with its waveforms saved, once as it is and once with iref at 10 uA. With iref absent it took 226 s, with 3,980 accepted and 800 rejected time points, and with iref present 269 s, with 4,592 and 1,001. In both runs nearly every point lies between 0.2 us and 4.4 us, where the burst clock runs (about 800 to 1,000 points per microsecond, set by the breakpoints ahead of each clock edge), and the 1.6 us after the last clock edge takes four points. A wake with iref present costs less per microsecond only because it runs on for 96 us after its clock stops.

Cause: the run time is the 42-cycle clock burst, not the bias state. With iref absent the core's bias nodes are not floating either. The reference pin's 10 MOhm lets the bias block carry about 0.23 uA (iref at 2.35 V from 1 us), and the core's bias nodes settle within 3 us at subthreshold levels (ib1 0.566 V at 1 us and 0.544 V from 3 us, vbnd of the first multiplier 0.585 V at 1 us and 0.492 V from 3 us), with 18.8 uA from vdd. Only the memory gate g and s move on slowly (g from 0.053 V at 1 us to 0.100 V at 6 us, s from 0.16 V to 0.31 V), and they cost no steps after the clock stops.

A trial that held the core's pulls on while bias_ok was low (a level shifter from bias_ok and a NAND of pdn and ok in the bias block) pinned every bias node at its rail and cut the vdd current to 2.1 uA, and the run still took 228 s with 4,102 accepted points, so it was not adopted.

Fix: none in the design or the bench. The check needs the whole burst, because ready must stay low past the cycle at which a wake with iref present raises it.
