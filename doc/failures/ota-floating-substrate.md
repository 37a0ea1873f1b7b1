# OTA: floating substrate node in the testbench

The rppd resistors of the OTA netlist their body to `sub!`, which ngspice treats as a local node of the `ota` subcircuit. With nothing else on that node, the first operating point ended in a singular matrix, gmin and source stepping failed, and ngspice fell back to a transient operating point that reported the inputs at 0 V while the outputs looked normal.

To avoid this, declare `.global sub!` in every testbench that includes the OTA and tie it to ground with `vsub sub! 0 0`. Check the log for "singular matrix: check node" before you trust an operating point.
