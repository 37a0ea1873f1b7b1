# Cutoff ratio under mismatch at ff, 3.0 V and 100 C after the narrow copy's compensation grew

With the narrow-range copy follower compensated by CY3 of 0.80 pF (commit 4dab8ae), the ac bench at ff with bcs passives, vdd 3.0 V, vddl 1.08 V and 100 C, with the drawn multiplier extracted, gave a cutoff ratio of 0.096995 to 0.098436 over 20 mismatch samples, sample 15 below the specification's 0.097 (single run of `signoff sim` at the crossing fast_hot_low, commit 7d7aee0). The sign-off did not show it, because ratio_mismatch runs its samples at typical only and the fast corner runs at 3.6 V without mismatch.

Cause: the narrow copy holds xn at a through a loop whose only pole is at yn, so at 5 kHz its error grows with CY3. In a scratch .ac at 5 kHz at the same crossing, on the multiplier's schematic driven as in the mult_ac bench, v(xs) - v(xn) lagged v(s) - v(a) by 0.85 degrees with CY3 of 0.80 pF, against 0.39 degrees with the 0.22 pF of before, and the loss angle of the 5 kHz range's Ceq was 2.92 degrees against 2.49. The loss angle lowers q_narrow and the -3 dB point with it. The part that varies with mismatch grows with CY3 as well: the first four samples of the same ac run gave 0.09701, 0.09801, 0.09804 and 0.09774 with 0.80 pF, and 0.09840, 0.09923, 0.10031 and 0.09976 with 0.22 pF (each run at this crossing on the extraction with the compensation capacitors edited).

CY3 had grown to damp the loop through the summing nodes, whose ringing rises when the narrow copy's bandwidth comes near the s-side copy's (see the failure note on the ringing of the narrow-range copy followers). A differential charge of 10 fC into the first integrator's summing nodes (0.2 uA for 50 ns at 2.0 us, narrow range, memories in their preset state) rings on v(xdut.xbq.s1p) - v(xdut.xbq.s1n); each half cycle keeps the fraction below of the one before. Ratio is the mean over samples 1 to 4 of the change against CY3 of 0.80 pF with CY1 of 0.22 pF.

| CY1 | CY3 | ringing, typ | ringing, slow | ratio, samples 1 to 4 |
|---|---|---|---|---|
| 0.22 pF | 0.80 pF | 0.34 | 0.37 | 0 |
| 0.11 pF | 0.80 pF | 0.26 | 0.27 | -0.07 % |
| 0.054 pF | 0.61 pF | 0.30 | 0.30 | +0.29 % |
| 0.11 pF | 0.61 pF | 0.34 | 0.36 | not run |
| 0.22 pF | 0.41 pF | not run | not run | +0.76 % |
| 0.11 pF | 0.41 pF | 0.43 | 0.46 | +0.69 % |
| 0.054 pF | 0.41 pF | 0.38 | 0.40 | see below |
| 0.22 pF | 0.22 pF | not run | not run | +1.77 % |
| 0.054 pF | 0.22 pF | not run | 0.53 | +1.66 % |
| 0.054 pF | none | not run | 0.65 | +1.60 % |
| none | none | not run | 0.58 | not run |

CY1 leaves the ratio where it was but damps the ringing, because the s-side copy then runs further above the narrow one. CY3 moves both, in opposite directions, so no capacitor gives the ratio of 0.22 pF with the damping of 0.80 pF.

Fix: CY1 falls to one MIM of 12 um by 3 um (54 fF) and CY3 to two of 12 um by 12 um and 12 um by 11 um (0.41 pF). The layout draws them in the same compensation column. In the CI run of commit 2a72d92, ratio_mismatch_hot_low_supply read 0.09772 to 0.09936 over 20 samples and ratio_mismatch 0.09823 to 0.09997, and the multiplier's sign-off read ceq_ratio 0.10012 to 0.10244. The price is damping: the loop through the summing nodes of the second integrator, narrow range, still has no unity crossing, but its largest gain is -4.2, -2.5 and -8.5 dB at typ, slow and fast (that run's stability logs, cut at 30 minutes after the narrow pass), against -7.5, -5.1 and -12.0 dB with CY3 of 0.80 pF.

Tried and not kept, in the scratch .ac on the schematic: MN1 twice as wide, or MN2 twice as wide with half of RN2, in the narrow copy, after which the current through the narrow R1 fell to about a quarter of its value at 5 kHz (not traced further); and twice the follower amplifier's tail in the narrow range, which cuts the largest term of the loss angle, the follower's lag of a behind p, from 1.91 to 1.01 degrees, but was not taken further, because the loop through the summing nodes has the follower's transconductance as its gain (design review, M1).
