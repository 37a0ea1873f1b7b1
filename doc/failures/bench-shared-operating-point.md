# Operating point shared by the injection runs

The stability bench solved its operating point again by a 40 us pseudo-transient before each of its 54 injection runs, although every run of a mode has the same point. Newton from the point before and nodesets on some of the nets failed before nodesets on every net served.

Newton started after a pseudo-transient `op` (`optran 1 0 0 0 40u 0`, so that Newton alone acts) returned nan on every node in the wide range at typical, both with the extracted multipliers of the ac bench and with the probe variants of the stability bench. With nodesets on the 24 nodes of the drift check only, Newton stopped at once with "singular matrix: check nodes xdut.xbq.xi1.xmn.r1w_3 and xdut.xbq.xi1.xmn.r1w_6". Nodesets on the 97 nets that lie at most four levels down (the hand-written levels, the bias block and the level shifters) failed the same way at xdut.xbq.xi1.xmp.r1w_15. Nodesets on every net but the thermal nodes of the resistors converged.

In the ac bench, the sweep's operating point was taken by a 2.5 us pseudo-transient after the drift check's 10 us run, in the hope that it would start from that run's last point. The narrow range then gave a cutoff of 82.6 kHz and a Q of 0.774 (typical), the same failure as an unsettled multiplier.

Cause: ngspice starts every analysis from a cleared solution, so neither Newton nor a pseudo-transient begins at the last point of the analysis before it (a 1 nF node charged through 1 MOhm read 460 mV at the end of a transient and 1 mV after the next 1 us pseudo-transient). Newton therefore starts from zero on every net that no nodeset holds. There the multiplier's resistor strings (r1w_1 to r1w_19 and the like) hang between transistors that carry no current, and the matrix found no pivot for them.

Fix: `make probes` lists every net of matkap_core as the stability bench builds it (525 nets, probe nets left out) in build/probe/stability_nodeset.sp, each with a nodeset on a parameter of its own. After each mode's pseudo-transient `op`, benches/fixtures/nodeset.ctl loads the node voltages into those parameters, resets the circuit and turns Newton on, with the pseudo-transient kept behind it for a run that does not converge. Each of the 54 injection runs and the 3 drift checks then takes its operating point from Newton in about 1.4 s. At typical in the wide range every one of the 949 nodes agreed with the 40 us pseudo-transient within 60 uV, except the source nodes n2s and nns of the unused narrow-range copy (cut off, 0.489 V after 40 us, 0.637 V at rest) and the detector strings of the level shifters, which carry femtoamperes and are far from rest after 40 us. Every loop's margin moved by 0.019 degree at most, and the drift check from the shared point reads 3.4e-6 mV.

The ac bench runs the extracted multipliers, whose net names only the sign-off's extraction knows, so it keeps its own pseudo-transients.
