# Resistor bodies left on a local node

The first multiplier netlist left the rhigh bodies on `sub!`, which inside a subcircuit is a local node with no DC path. The operating point hit a singular matrix and ngspice fell back to a transient operating point, so the first narrow-range results were wrong.

Fix: every resistor body is tied to the cell's vss port.
