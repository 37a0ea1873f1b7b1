# Headroom rows on the extracted multiplier

With the multiplier's layout key set in the sign-off configuration, the thd_wide bench at typical stopped with "no such device or model name n.xdut.xbq.xi1.xmp.xmb7.nsg13_hv_pmos" and 146 more, and gave neither thd_dbc nor headroom_v.

Cause: the headroom search reads VDS and VDSsat of each saturated device of the multiplier by its schematic name. The sign-off simulates the extracted netlist, whose devices Magic numbers anew, so no device of the multiplier has its schematic name there. The distortion figure fell with it, because one failed line voids the run.

Fix: the headroom search moved out of the distortion benches into a bench of its own, `headroom`, that runs both ranges with the same tone at f0/5 on the multiplier's schematic under the probe variant's name, with its loop probes idle. The sign-off does not replace that subcircuit, so its devices keep their names. The distortion benches simulate the extracted multiplier and print THD only. The rows headroom_wide and headroom_narrow therefore come from the schematic, and their descriptions say so.
