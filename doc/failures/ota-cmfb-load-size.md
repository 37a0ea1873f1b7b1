# OTA: larger stage-1 loads and the common-mode loop

The stage-1 NMOS loads dominate the 1/f noise (35.8 nV/rtHz at 10 kHz). Enlarging them from 10u/3u to 20u/6u, with the CMFB diode scaled to keep the 1:4 ratio, raised the gain by 3.5 dB but lowered the common-mode phase margin from 58 to 33 degrees at the fast corner. The gate capacitance of the loads sits on the diode node of the error amplifier and moves its pole down to the common-mode unity-gain frequency.

The loads were kept at 10u/3u. If you need lower 1/f noise, split each load into a fixed part biased from ib and a smaller part steered by the CMFB, so the diode node stays lightly loaded.
