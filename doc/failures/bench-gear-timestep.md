# Timestep too small at clock edges

Every bench with the sequencer acting stopped 0.4 us to 4 us into the run with "timestep too small", at a clock edge or just after one. The node named in the message changed from run to run (the first inverter of a level shifter, pd_n, bias_ok, iref, and once a diode node of the bench's own current source), so it did not point at a faulty circuit. With gear integration the last accepted point before the edge was quiet, and Newton still failed on the first step after the edge however short the step was. With trapezoidal integration the logic-low nodes rang from step to step by up to 0.3 uV between edges.

Tried, each on the wake run at the slow corner: gear and trapezoidal integration, KLU, rshunt from 1e12 down to 1e7 Ohm, gmin, vntol and abstol up to 100 times looser, reltol 1e-3 and 1e-5, xmu 0.3, itl4 500, 2 ns clock edges, smooth tanh-shaped clock, enable and reset edges, a transistor reference current source in place of the ideal one, and breakpoints every 1 ns or 2.5 ns through the whole burst. Each one moved the stop to another edge. Only a maximum step of 1 ns through the whole run got through every edge, at a cost far beyond the CI budget.

Fix: each transient bench with the sequencer has a pulse source, loaded by 1 MOhm and connected to nothing else, whose breakpoints fall 3 ns, 2 ns and 1 ns ahead of every clock edge. The step is then short into each edge. Every nominal run at every corner then went through, and so did the 10 narrow-range wake samples under mismatch. The benches also check that the run reached its stop time and print no figure otherwise, because an aborted run had still printed a power-down current of 0 uA.

The 2 of the 10 wide-range wake samples under mismatch that still stopped the same way in the CI run, at 0.40 us and 1.75 us with iref named, no longer arise, because the mismatch rows now come from the clock-free wake benches settle_wide and settle_narrow. These drive the level-shifter inputs at the sequencer's cycle counts, have no clock edges, and integrate by gear. Every one of their 40 samples at typical with the return-current memory (10 per range on each of two seeds) ran to its stop time, and so did 20 samples with the first-cut multiplier.

The settled output of these benches depends on the integration tolerances, because it rests on the voltage that each return-current memory holds on its gate. On one narrow-range sample it read 6.05 mV with gear and 6.49 mV with trapezoidal integration at reltol=1e-4 and trtol=7, 7.12 mV and 7.19 mV at reltol=1e-5 and trtol=1, and 7.21 mV with gear at reltol=1e-6 and trtol=1. A wide-range sample read 1.47 mV, 2.26 mV and 2.33 mV with gear at the same three settings. The benches therefore run gear at reltol=1e-5 and trtol=1, which takes about 35 s a sample against 12 s.

The cause of the stops in the clocked benches inside ngspice and the PSP models was not found.

The wake with iref absent still stopped at slow with "timestep too small" at the iref node, 0.87 us into the run with trapezoidal integration and 0.40 us with gear (then at a level shifter's input). With iref absent that node is held only by 10 MOhm, 1 pF and transistors in weak inversion. A resistor of 1 TOhm from every node to ground (`.options rshunt=1e12`), which draws 3.6 pA at most, let the run at slow reach its end with ready low. The same run with gmin raised to 1e-11 stopped as before. The wake_noiref bench sets it.

With the extracted multipliers, the narrow-range wake at fast stopped the same way 0.75 us into the run, at the pd level shifter, on a clock edge with its breakpoints ahead of it, and with rshunt set it stopped at the same time. Gear integration got through at typ, slow and fast, and so did trapezoidal integration with trtol=1 at fast. The wake_narrow bench now integrates by gear, which took 761 s and 778 s at typ and slow against about 375 s with trapezoidal integration.

With the narrow copy's compensation grown to 0.80 pF (commit 4dab8ae), the CI run of commit 0cb7f80 stopped the wake with iref absent at slow again, 0.88 us into the run at xdut.xcore.xlspd.inb, with rshunt at 1 TOhm. In single runs at slow, gear stopped at 1.6 us at iref and a maximum step of 0.2 us stopped where the CI run did. Trapezoidal integration with trtol=1 reached the end in 613 s, and rshunt at 100 GOhm in 356 s, where the CI run of commit 698087c took 323 s at most. wake_noiref now sets rshunt to 100 GOhm, which draws 36 pA at most, and ready stayed low at typ, slow and fast (largest ready 0.030 V, 0.020 V and 0.045 V).

With CY1 of 54 fF and CY3 of 0.41 pF (commit 2a72d92), the CI run of that commit stopped two benches at slow with "timestep too small": wake_narrow (gear) at iref 24.6 ns into the run, inside the 50 ns supply ramp, and function (trapezoidal) at xdut.xcore.xlspd.inb 0.614 us into the run. With rshunt at 100 GOhm the function run stopped at iref at 24.6 ns as well. The ideal reference source pulls its full 10 uA from iref from the first step, while the bias block's devices are still off, so iref is held only by 10 MOhm and 1 pF. Fix: the fixture ramps the reference current with the supplies over 50 ns where a deck sets irefrise=1, which function and wake_narrow do; the other decks keep the current there from the start. In single runs at slow both benches then reached their end (function_pass -0.099 dB, function_stop -43.1 dB), and in the CI run of commit aafd278 both reached their end at typ, slow and fast. Also tried at slow: gear with rshunt at 100 GOhm for wake_narrow, which went through, and gear for function, which had not finished after 30 minutes.

In the CI run of commit ae0845a, the function bench at typical stopped 75.45 us into the run, on a falling clock edge of the range change's burst, with iref named. Its deck and netlists were the same as in the CI run of commit e5d8a1f, which reached the end (the multiplier's extraction was the same file), and every run of that CI took about 2.5 times as long, so it ran on another host. Single runs of the same deck at typical on that host: the unchanged deck stopped at the same time, and with a print step of 50 ns instead of 0.1 us it reached the end with pass_db -0.0222 dB and stop_db -39.98 dB, as in the run of commit e5d8a1f. Rshunt of 100 GOhm and 10 pF at iref also reached the end, but the first read pass_wide_db -0.008 dB against -0.012 dB with the 50 ns print step, and the second changes the shared fixture. The function bench now runs with a print step of 50 ns.
