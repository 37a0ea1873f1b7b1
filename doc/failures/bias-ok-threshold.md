# Bias: spread of the bias_ok threshold

bias_ok compares a copy of iref, dropped across a resistor, with the threshold of an hv inverter running from vddl. The first version used half of iref into 375 kOhm of rhigh. Over the corners rhigh ranges from 260 kOhm (fast) to 547 kOhm (slow), so the trip point moved from 3.7 uA down to 1.7 uA of iref, and bias_ok was high at 2 uA at the slow corner.

The resistor is now rppd (ROK, 150 kOhm), whose spread is about 1.2 times instead of 2.1 times, and the copy is the full iref. The trip point is 3.0 uA at slow and 3.5 uA at typical and fast, inside the window of 2 uA (low) to 5 uA (high). Avoid rhigh for any absolute threshold in this design.
