# Wake under mismatch with the return-current memory

With the return-current memory in every multiplier, the clock-free wake benches were run at typical with 10 mismatch samples on each of two seeds (gear, reltol=1e-5, trtol=1). Without mismatch the output moves by less than 1 uV after ready in both ranges.

| Range | Settled differential output (limit 10 mV) | Movement after ready (limit 2 mV) |
|---|---|---|
| wide | 0.05 mV to 13.6 mV, 1 of 20 samples over | 0.45 mV to 5.7 mV, 11 of 20 over |
| narrow | 0.40 mV to 14.8 mV, 2 of 20 over | 4.1 mV to 49.8 mV, 20 of 20 over |

In the wide range the output sits at the OTA-offset point through hold and settles elsewhere after ready. In sample 5 of the first seed it holds -2.07 mV and settles at +2.26 mV. The hold-mode point follows the resistor ratios (with 3 mV in series with each OTA input it came within 0.4 % of the normal-mode point), so what is left after ready is a return current of roughly 10 nA that the memory did not remove, well above its 0.5 nA bound.

In the narrow range a transient at the release of hold dominates. In sample 5 of the first seed, the voltage from S to A of all four multipliers swings by about +150 mV and then by -40 mV to -65 mV within 0.2 us after hold falls, and settles within about 1 us. The multipliers differ by a few mV in that swing, and the narrow R1 of R2/19 turns the difference into a differential charge into the summing nodes. The output goes from -2.07 mV in hold to -51.6 mV 0.4 us after hold falls, and then settles at +7.1 mV with the narrow range's decay time of about 48 us.

Cause: S is released and r is joined to n on the same edge of hold, and in the narrow range the follower amplifier's reference current also drops from its hold value on that edge. The release transient of S therefore reaches the summing node through the copy at the full narrow-range gain.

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

## The block-run changes in the filter

The changes of the last row above were carried into the multiplier's schematic and layout and run in the clock-free wake benches at typical with 10 mismatch samples (seed as in the sign-off), on the schematic:

| Revision | wake_narrow_diff_mismatch | offset_narrow | wake_wide_diff_mismatch | offset_wide |
|---|---|---|---|---|
| drawn revision | 5.6 mV to 49.8 mV | 0.55 mV to 13.27 mV | 1.03 mV to 4.33 mV | met |
| tail-following fold, with the former fold sinks MA13 and MA14 kept | 3.4 mV to 12.8 mV | 0.14 mV to 12.3 mV | 0.40 mV to 7.47 mV | 0.21 mV to 10.4 mV |
| tail-following fold alone (1.6 times the tail, as in the block run) | 9.9 mV to 26.0 mV | 0.45 mV to 13.2 mV | | |

The narrow range improved and the wide range got worse, and no revision met a row that the drawn one missed, so the drawn revision stands.

## Cause: the memory has not settled when az falls

A trace of sample 5 (narrow range) through one multiplier of the drawn revision, with zero-volt sources in the return path, shows why. The wake starts from a cold memory gate: in power-down az is low and the gate is cut off, and the bench starts every node at 0 V. Once the bias is up, about 1.5 us after en, the memory gate charges through its diode connection from the return source's surplus of about 1 uA, so it slews across the 0.8 V of its gate voltage on 2.5 pF, and then settles with the loop's time constant of about 0.43 us (2.5 pF over some 6 uS). When az falls at 3.5 us after en, the return source still gives 2412 nA and the cascode carries 2368 nA, so 44 nA have not yet been stored (the memory carried 94 nA at 2 us, 560 nA at 2.5 us, 850 nA at 3 us and 952 nA at 3.5 us). The gate then holds within 0.02 mV, and 43.5 nA flows from r into n for the rest of the run. The four multipliers of that sample leave 10 nA to 43 nA each, which sets the output about 9 mV away from the hold-mode point, with the narrow range's decay time of 48 us.

The bound for this term in Matkap architecture ("DC error and the return-current memory") is 0.5 nA within the hold. From an error of a few hundred nA that needs some 7 time constants after the bias is up, about 1.7 us, so the loop needs a time constant near 0.25 us (10 uS on 2.5 pF) and a gate that starts near its operating point. With az rising together with hold and pd_n, as the sequence of Matkap architecture ("Sequencer") has it, the memory gate has no preset while the bias is up, because the preset state (az high, hold low) never occurs with the bias on.

Still open: a preset of the memory gate at its replica once the bias is up (az raised with pd_n and hold raised after bias_ok, or a third control), with a memory loop of about 10 uS, is a change to that sequence, the sequencer, the multiplier and its layout. The rows wake_wide_diff_mismatch, wake_narrow_diff_mismatch and offset_narrow stay in the pending list with these three attempts (the first cut, the drawn revision and the tail-following fold) until then.
