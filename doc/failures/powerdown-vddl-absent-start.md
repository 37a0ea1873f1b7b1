# Powered-down current with vddl absent, from a cold start

With every bias node pulled to its rail, the powerdown bench at fast reads 0.026 uA from vdd with vddl present, but 0.17 uA with vddl absent when the multiplier is extracted (0.029 uA on its schematic). Both are read 6.5 us to 8.5 us into the run.

Cause: with vddl absent the run starts cold, and the level shifters hold pd3 at 3.6 V from 1 us, so the pulls act. The copy followers' gate nodes are on the signal path and get no pull. In a saved run of the first multiplier, ys sits at 3.15 V, so MF5 still conducts in subthreshold and charges xs, xw and xn, the copy followers' sources and their own n-wells. xs is at 0.54 V at 1 us, 0.82 V at 4 us and 1.17 V at 8.4 us, and the vdd current falls from 0.26 uA at 1 us to 0.17 uA at 8.4 us. The extracted wells add capacitance that the schematic lacks, so the charging lasts longer there. With vddl present these nodes start near their working voltages and the current is 0.026 uA.

Fix: none. The figure is a start-up transient of the bench's cold start, far below the specification's 2 uA, and a pull on ys, yw or yn would load the copy followers' loops.
