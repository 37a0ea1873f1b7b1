# Headroom read at one point instead of over the run

The headroom search was meant to take the worst VDS - VDSsat of each saturated device of the multiplier over the whole run of a distortion bench, from rest to the peaks of the tone. A check of one device showed that the vectors it read held one value: MN1's VDS from its device parameter read 1.18 V at every point, while the difference of its drain and source voltages went from 0.79 V to 1.28 V over the same run.

Cause: the save commands of the device parameters stood in a control file that the benches `source` as an ngspice script. A save of a device parameter (`@n...[vds]`) in a sourced script has no effect, while a save of a node voltage there works. An unsaved device parameter still reads after the run, as one value of the last point, so the search gave a figure and no error. A small deck of one transistor shows both cases. The headroom figures of the earlier runs (0.262 V, 0.228 V and 0.216 V wide, 0.273 V, 0.243 V and 0.206 V narrow at typ, slow and fast) are therefore figures of the last point of the run, not of the whole run.

Fix: the saves stand in the headroom bench itself, and the bench stops with an error if a saved vector is shorter than the time axis. Measured over the whole run, the multiplier of the drawn revision had 0.193 V at fast in both ranges (see the failure note on the headroom at fast).
