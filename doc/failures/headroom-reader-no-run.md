# Headroom reader passed a plot without a run

The headroom reader checks that each device's saved VDS and VDSsat are as long as the run's time vector. On a plot with no time vector (an operating point, or a raw file that failed to load) that test could not fail, so the reader printed a headroom of 0 V at the first device instead of stopping. The measurement test with a missing raw file showed it. The headroom bench itself always reads its transient run, so its figures were not affected.

Fix: the reader first requires a time scale of two or more points and stops otherwise. The headroom bench at typical printed the same figures after the change.
