# Multiplier headroom at fast, over the whole run

Once the headroom bench read every point of its run, the drawn revision of the multiplier gave 0.193 V at fast in the wide range (MA8, the cascode at S, at the trough of S) and 0.193 V in the narrow range (MN4, the bias source of the narrow copy's shunt gate), against the 0.2 V of the project's rows.

Causes: vbca put the source of MA8 some 60 mV higher than its fold sink MA6 needed at fast. At the peaks of the narrow range the shunt MN5 carries less current, its VSG falls and yn rises toward the drain of MN4.

Fix, run on the schematic at typ, slow and fast and at vcm of 0.9 V and 1.1 V at slow and fast:

| Change | Effect |
|---|---|
| RB8 from 19 um to 14 um | vbca about 20 mV lower: MA8 gains what MA6 loses |
| the shunts MF5, MW5, MN5 and their copy MR1 from 8 um to 4 um wide | a larger VSG keeps ys, yw and yn lower, so MF4, MW4 and MN4 keep their margin at the peaks; the copies still match, and the loop sets their currents |
| MB6 from 4 um to 5 um long | vpc lower, which gives back to MR1 and MA11 the VDS that the narrower MR1 needed |

The worst margins became 0.249 V at typ (MA8), 0.228 V at slow (MC) and 0.208 V at fast (MA8). At vcm of 0.9 V the row is still missed: 0.109 V at fast and 0.148 V at slow (MA8), and 0.158 V at slow (MC). There the trough of S is near 0.65 V, and the 0.4 V of margin that MA8 and its fold sink need together, with their VDSsat, does not fit under it. That case stands in the pending list.
