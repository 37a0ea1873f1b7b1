# Narrow-range wake under mismatch

With 10 mismatch samples at typical, the wake_narrow bench gave a differential output that moved by 10 mV to 73 mV between ready and the end of the run, against 2 mV allowed. Without mismatch it moves by less than 1 uV.

Cause: a copy-follower offset is turned into a DC current Vos/Rc into the summing node, and Rc is 13 times lower in the narrow range. Under mismatch this current lifts the filter's narrow-range DC output by up to some hundreds of mV. During hold the filter is not at that DC point yet, and after ready it moves there with the narrow range's time constant of about 45 us.

Fix: each multiplier now has a return-current memory that stores its DC error during hold, and the clock-free benches settle_wide and settle_narrow measure the rows under mismatch. The narrow-range output then settles 0.4 mV to 14.8 mV from zero over 20 samples, but it still moves after ready by far more than 2 mV, for a new reason (see the failure note on the wake under mismatch with the return-current memory).
