# Narrow-range wake under mismatch

With 10 mismatch samples at typical, the wake_narrow bench gave a differential output that moved by 10 mV to 73 mV between ready and the end of the run, against 2 mV allowed. Without mismatch it moves by less than 1 uV.

Cause: a copy-follower offset is turned into a DC current Vos/Rc into the summing node, and Rc is 13 times lower in the narrow range. Under mismatch this current lifts the filter's narrow-range DC output by up to some hundreds of mV. During hold the filter is not at that DC point yet, and after ready it moves there with the narrow range's time constant of about 45 us.

Still open: the copy offset must either be held while the output settles or be made small, for example by larger copy followers or by trimming the return current. The wake_narrow_diff_mismatch row stays in the pending list until then.
