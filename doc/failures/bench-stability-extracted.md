# Stability bench on the extracted multiplier

Moving the stability bench from the multiplier's schematic to its extraction (981 nets in matkap_core against 525) broke its shared operating point, and a first run at typical had not left its first pseudo-transient after 25 minutes.

Cause: two separate ones, each seen in single runs at typical.

- The extraction holds 2,409 capacitors per multiplier, 2,084 of them couplings between two nets. After an operating point from nodesets the sparse solver keeps the pivot order that it chose while the nodesets held every node, and each 321-point sweep took 35 s in the wide range against 4.5 s once the couplings under 0.5 fF (1,872 of them) were moved to vss at both of their nets.
- In the narrow range Newton from the shared point meets a singular matrix at a node of a resistor string (xdut.xbq.xi2.xmp.net_37_5_121_35 with every coupling, n.xdut.xbq.xi1.xmp.x29.nr1#i2 with the small ones lumped). Neither a pivtol of 1e-30, a pivrel of 0.1 or 0.5, nor printing the nodesets to 15 digits helped. Dynamic gmin stepping from the shared point then took 90 s to 120 s, and the pseudo-transient that follows a failed Newton run did not finish in 2.5 minutes. A pseudo-transient from zero with the nodesets loaded but Newton off takes 20 s to 27 s.

Fix: `make probes` writes the drawn multiplier's probe variant from the netlist of `signoff extract`, finds each cut device by its nets, and moves every coupling under 0.5 fF to vss at both ends, so each net keeps its total capacitance. With the old layout at typical the narrow copy loop of the first integrator read 61.08 degrees so lumped and 61.23 degrees with every coupling. The wide and hold passes share one operating point by Newton from nodesets. The narrow pass loads the nodesets but solves every analysis by its own 40 us pseudo-transient, about 27 s a run. A run of the bench took 18 minutes at each corner, against 4 minutes on the schematic.

The memory stays in its preset state (az high) as before. On the schematic, holding each memory gate at the level that a hold stored, with az low, moved the narrow copy loop's margin from 69.80 to 69.79 degrees.

In the CI run of commit 2a72d92 the bench had not finished after its 30 minutes at any corner: at typ its log held 25 of its 36 loops, so it was in the hold pass. The runs of the same bench in earlier CI runs had taken about 19 minutes, and every run of that CI took about twice as long as before. The bench now has 60 minutes (`minutes` in `signoff/matkap.toml`); in the CI run of commit aafd278 it ended at typ with every loop printed.
