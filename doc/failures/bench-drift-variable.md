# Drift figure lost in the supply and noise benches

When the drift reader moved into its own sourced script, it began to keep the largest drift of a bench's passes in `worstdrift`, which each bench sets to 0 before the first pass. The ac, stability and distortion benches were changed with it, but the supply and noise benches still printed `driftmv` and never set `worstdrift`, so the reader stopped on a missing variable. The CI run of commit fa2fb08 lost active_current and noise to this error, and every other row ran.

Fix: the supply and noise benches set `worstdrift` to 0 before the reader and print it, as the other benches do. Single runs of both benches at typical then printed their figures.
