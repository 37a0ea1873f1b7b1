# Follower amplifier steered off balance by its fold sinks in the 5 kHz range

With 60 mismatch samples instead of 20, the ac bench (four multipliers extracted from the drawn layout, commit 1ad5906) gave a cutoff ratio of 0.09669 in sample 59 at typical, against 0.09823 to 0.10014 in the other 59 (single run of `signoff sim` with `--samples 60`), and 0.09641 in sample 59 at ff, bcs, 3.0 V, 1.08 V, 100 C, against 0.09764 to 0.09956 in the others. In sample 59 the 5 kHz cutoff fell and q_narrow read 0.661 against 0.696 without mismatch. Both ratio rows ran samples 1 to 20 only.

Cause: the follower amplifier of one multiplier, xdut.xbq.xi2.xmp, stood off balance in the 5 kHz range. In a scratch copy of that run at typical, seed 59, narrow range, the operating point at the end of the bench's 40 us pseudo-transient put node a at 1.1800 V against 1.0735 V at p (outp), while the summing nodes s2p and s2n agreed within 0.03 mV, so a - p should have been near zero. The first input pair was steered: the four fingers on a carried 9 nA each and the four on p 116 nA each. The fold sinks on vbn2 did it: MA5's fingers carried 2.00 uA and 1.98 uA (threshold shifts of -5.0 mV and -4.2 mV), MA6's 1.75 uA and 1.80 uA (+3.5 mV and +1.6 mV). The difference of 0.43 uA has to come from the input pairs, whose tail in the 5 kHz range is 0.5 uA each. In the 50 kHz range the tail is about 5.5 uA, and the same sample left a 5 mV offset. These sinks carry 7 times the pairs' current in the 5 kHz range, so their mismatch, referred to the input through the pair's transconductance, sets that range's offset.

Runs that size it:

- A scratch bench of one multiplier on its schematic (p, n, ns and ref at 1.0 V, 10 uA into ib, az high), 200 seeds, read a - p: 16.6 mV rms in the 5 kHz range and 3.5 mV in the 50 kHz range at typical, 18.7 mV in the 5 kHz range at ff, bcs, 3.0 V, 100 C.
- The ac bench's circuit at typical without mismatch, with a DC source added in series with the ref input of xi2.xmp alone: the ratio moved -0.04 %, -0.16 %, -0.40 % and -1.50 % for 20, 40, 60 and 100 mV, because the pair loses gain as it is steered, and a then lags p at 5 kHz.

Fix: MA5 and MA6 grow from 20 um by 2 um to 32 um by 4 um, the same width over length, so about the same current at the current density of MB4, with 3.2 times the area. The layout splits each into halves, placed A B B A with a substrate tie at the centre. The one-multiplier bench then reads 9.2 mV rms at typical and 10.5 mV at ff, bcs, 3.0 V, 100 C in the 5 kHz range. Over 60 samples of the ac bench on the new extraction, the ratio reads 0.09842 to 0.10026 at typical and 0.09801 to 0.09977 at ff, bcs, 3.0 V, 100 C (single runs of `signoff sim` with `--samples 60`); these are new draws, because the extracted devices are numbered anew. Without mismatch the ratio reads 0.09920 at typical against 0.09921 before. The sinks carry about the same current, and the margins stay: the headroom bench at vcm of 0.9 V reads 0.1088 V and 0.1139 V at fast (wide, narrow) against 0.1086 V and 0.1141 V, the stability bench at slow reads mult_pm 65.8 degrees and the loop through the summing nodes at -2.54 dB at most (second integrator, narrow range), and the multiplier's sign-off reads ceq_ratio 0.09923 to 0.10209 over 20 samples (single runs of `signoff sim` and `signoff run signoff/mult.toml`).

Not kept:

- A fold sink of a quarter of the current, 10 um by 5 um, with MA13 and MA14 widened to 26 um to keep the 50 kHz range's load current: 5.7 mV rms in the one-multiplier bench, but the load current in the 5 kHz range falls to a third, so the cascode at S keeps less of its VGS. On the schematic (a scratch copy of the headroom bench's deck that prints every device), headroom_narrow read 0.177 V at fast against 0.213 V, under the row's 0.2 V, and at vcm of 0.9 V 0.078 V against 0.114 V.
- A larger tail in the 5 kHz range: four times MD1 read 5.7 mV rms, but above the follower's bandwidth the loop through the summing nodes has the pair's transconductance times R2/R1 as its gain, so four times the tail would add about 11 dB to a loop that peaks at -2.5 dB at slow. It was not run in the stability bench.
- The follower's whole load scaled to a third, MA7 to MA12 narrowed with the fold current: 7.5 mV rms, not better than the larger sinks and a change to the 50 kHz range too.
