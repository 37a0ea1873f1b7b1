# Model bias detector kept a stale rise

The first cut of the model's bias detector scheduled bias_ok to rise BIAS_DELAY after each rise of pd_n and never took a scheduled rise back. After a wake shorter than BIAS_DELAY (a short en pulse, or en dropped and raised again in hold or in ready), the rise from the earlier wake still arrived, so on the next wake bias_ok rose with pd_n or 100 ns after it. The logic testbench counted 8 failures, all in these cases, while the sequencer passed every case.

Fix: each change of pd_n restarts the delay. The rise is made by a task started on each wake, which sets bias_ok only if no later change of pd_n has happened and pd_n is still high. The logic testbench then reports no failure.
