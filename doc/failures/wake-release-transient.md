# Wake under mismatch with the return-current memory

With the return-current memory in every multiplier, the clock-free wake benches were run at typical with 10 mismatch samples on each of two seeds (gear, reltol=1e-5, trtol=1). Without mismatch the output moves by less than 1 uV after ready in both ranges.

| Range | Settled differential output (limit 10 mV) | Movement after ready (limit 2 mV) |
|---|---|---|
| wide | 0.05 mV to 13.6 mV, 1 of 20 samples over | 0.45 mV to 5.7 mV, 11 of 20 over |
| narrow | 0.40 mV to 14.8 mV, 2 of 20 over | 4.1 mV to 49.8 mV, 20 of 20 over |

In the wide range the output sits at the OTA-offset point through hold and settles elsewhere after ready. In sample 5 of the first seed it holds -2.07 mV and settles at +2.26 mV. The hold-mode point follows the resistor ratios (with 3 mV in series with each OTA input it came within 0.4 % of the normal-mode point), so what is left after ready is a return current of roughly 10 nA that the memory did not remove, well above its 0.5 nA bound.

In the narrow range a transient at the release of hold dominates. In sample 5 of the first seed, the voltage from S to A of all four multipliers swings by about +150 mV and then by -40 mV to -65 mV within 0.2 us after hold falls, and settles within about 1 us. The multipliers differ by a few mV in that swing, and the narrow R1 of R2/19 turns the difference into a differential charge into the summing nodes. The output goes from -2.07 mV in hold to -51.6 mV 0.4 us after hold falls, and then settles at +7.1 mV with the narrow range's decay time of about 48 us.

Cause: S is released and r is joined to n on the same edge of hold, and in the narrow range the follower amplifier's reference current also drops from its hold value on that edge. The release transient of S therefore reaches the summing node through the copy at the full narrow-range gain.

Still open: r should be joined to n only once S has settled after its release, for example one or two clock cycles after hold falls, or the follower amplifier should keep its hold bias until then. The remaining wide-range error must be traced inside the memory (the charge of its gate switch when az falls, and the step of r when it is joined to n). Both are changes to the multiplier. The rows wake_wide_diff_mismatch, wake_narrow_diff_mismatch, offset_wide and offset_narrow stay in the pending list until then.

## Block runs of the release

The multiplier alone, with p, n, ns and ref held at 1.0 V and the controls stepped as in hold (az falls 0.1 us before hold), shows where the charge comes from. In the narrow range 477 fC net flows into n within 8 us of hold falling (beyond the steady residual), and S swings from +188 mV to -95 mV about A. Most of the charge arrives after the first 0.2 us: the follower amplifier's offset changes when its tail drops from the hold value to the narrow value, A moves by that change through R2 C, and the narrow copy returns Ceq times the change (100 pF times a few millivolts). The offset changes because the fold sinks and the PMOS load carried fixed currents while the input pair's gm followed the tail, so a sink mismatch reads as an offset 11 times larger in the narrow range.

These changes were tried in block runs and are not in the drawn revision, because the layout had already been drawn from it:

| Change | Charge into n after release | Residual current after release |
|---|---|---|
| drawn revision | 477 fC | 4.5 nA (narrow), 3.8 nA (wide) |
| tail drops with az instead of hold | 508 fC | |
| every fold current mirrored from the tail reference (1.6 times the tail), dummy on s for the hold switch, vbca stepped with the range | 40 fC | 4.5 nA |
| as above, with the memory's gate switch at 0.6 um and 1.2 um and its dummy halved | 37 fC | 1.2 nA (narrow), 1.4 nA (wide) |

With the tail-following fold every device still kept 0.2 V beyond VDSsat at rest at the three corners (0.205 V at the worst, MA8 at fast with p at 0.75 V), and Ceq read 10.08 pF and 99.94 pF at typical. The next revision of the multiplier carries these changes, is drawn again, and is rerun in the settle benches under mismatch.
