# Direct operating point of the multiplier with a false current in R2

A block run of the revised multiplier alone, started by a plain .op in the narrow range, gave 0.3 uA through R2 with V(s) - V(a) = 60 mV, although a is loaded by gates and capacitors only. The return node then carried 4 uA into n.

Cause: the operating point was reached by gmin stepping and stopped at a state that is not a DC solution of the circuit without gmin. The same netlist with 0 V sources in the gate leads of a gave s = a, and so did every run that starts with a pseudo-transient.

Fix: every bench that starts from an operating point reaches it by optran, as the filter benches already did, and puts the memory in its preset state (az high, hold low), where the memory gate sits at its replica vmn.
