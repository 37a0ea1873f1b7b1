# Wake under mismatch after the power-down pulls

With every bias node of the OTA and the multiplier pulled to its rail in power-down, the CI run of commit 22c1a4b read the clock-free wakes under mismatch at typical worse than the run of commit f6f54e2: wake_narrow_diff_mismatch 7.02 mV to 83.8 mV against 4.43 mV to 37.3 mV, wake_wide_diff_mismatch 0.16 mV to 8.25 mV against 0.52 mV to 5.98 mV, and offset_narrow 0.68 mV to 11.9 mV against 0.35 mV to 10.1 mV. All three rows were missed and pending before.

Cause: the memory gates charge later in the wake. In mismatch sample 4 of settle_narrow at typical, the worst in both runs, the memory gate of the first integrator's xmn multiplier (xdut.xbq.xi1.xmn.g) reads 0.127 V at 1.0 us, 0.5 us after pd_n rises, and 0.744 V at 3.5 us, when az falls. Before the pulls it read 0.248 V and 0.929 V at the same times. The four memory gates read 0.74 V to 0.85 V when az falls, against 0.79 V to 0.93 V before. The bench starts by uic, and before the pulls that left the PMOS bias gates at 0 V until the wake, so the current sources came up at full gate drive. With the pulls they start from vdd, which is the state that a real power-down leaves. That this delays the copy and return currents is inferred from the gates' later charging and was not traced device by device.

Fix: none in this revision. The memory preset of the next revision (Matkap architecture, "Wake-up under mismatch") starts each gate near its working point once the bias is up. The three rows stay in the pending list with the new figures.
