# Multiplier oscillates through the summing node

The first multiplier had only 1 pF of plain capacitance across it. In a block run of the biquad at typical, with the transistor multipliers and behavioural OTAs, the narrow range oscillated at about 3 MHz after an input step.

Cause: above the follower bandwidth the multiplier returns k gm times V(n) into n, through the lag of the s node and the copy followers. With k = 22 that loop crossed unity near 10 MHz, where the lag had used up its margin.

Fix: a plain MIM Cf of 2.5 pF is placed across each multiplier and the grounded C is 7.5 pF, so the loop gain from n back into n is at most C R2/(Rc Cf) = 39 and crosses unity at a few MHz. The wide range uses Rc = R2 and the narrow one Rc = R2/13, which keeps Ceq at 10 pF and 100 pF.
